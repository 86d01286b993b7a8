* tgc: OCOVA transistor stretch of the TGC replay, the echo record on vin and the ramp on vctrl
* tgc_setup.inc, written by ocova.tgc in the run folder: kit, cells, VIN's PWL, the ramp's ends
.include tgc_setup.inc
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.control
set num_threads=1
* RAMP ON VCTRL, THROUGH THE FIXTURE'S 10 KOHM
alter @vctl[pwl] = [ 0 $&v_start $&t_end $&v_end ]
tran 1n $&t_end 0 1n
write tgc_tran.raw v(outp) v(outn) v(vctrl) v(vin)
quit
.endc
.end
