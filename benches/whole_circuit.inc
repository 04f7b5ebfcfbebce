* pocket-tick whole circuit on its bench drivers

.include ../circuits/pocket_tick.sp
.include drivers.inc
