* pocket-tick code 0 alone, for the rows at -40 C and 1.32 V

* the range bench's code 0 without its code 127 circuit, whose slow clock sets
* that bench's 3.8 us; 2 us holds five periods of code 0 from the fourth on at
* slow (188 ns each, first edge at 474 ns)
.include code0.inc

.control
set num_threads=1
set norefvalue
set wr_singlescale
set wr_vecnames
save v(clk_high)
tran 0.5n 2u
wrdata range_cold_clk.txt v(clk_high)
.endc
.end
