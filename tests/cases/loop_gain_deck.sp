* loop of known gain for the bias bench's loop-gain reading

* VBN node: diode conductance g_m and a mirrored feedback current T g_m v(vbnl)
* The probe carries the diode's current, as the bench's probe carries M1's.
GDIODE vbnl 0 vbnl 0 {gm}
GFEED 0 vbnl vbnl 0 {gain*gm}
EPROBEL probel_drive 0 vbnl 0 1
VPROBEL probel_drive probel 0
GPROBE probel 0 probel 0 1e-12
GMIRROR probel 0 vbnl 0 {gm}

* small-signal current into VBN
IINJ 0 vbnl dc 0 ac 1n

.param gm=40u gain=0.6

.control
set num_threads=1
ac dec 1 1k 1k
LOOP_GAIN_LINE
print loop_gain
.endc
.end
