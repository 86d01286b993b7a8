* psrr: OCOVA input-referred PSRR at 1 MHz, maximum gain (vctrl = 3.3 V), and the untrimmed
* output offset. Signoff runs it over the fixed-seed mismatch samples; each sample prints
* psrr_db = 20 log10(|A_dm| / |(outp - outn)/vdd|) from two .ac runs at 1 MHz (the 50 mVpp on
* vdd of the row is small-signal here), and vos_out_mv, the DC output offset.
* Design review R6: prints I(M3a), I(M3b) and V(xa) - V(vcmref) for the spread of I3.
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
op
let vos_out_mv = (v(outp)-v(outn))*1e3
let i3a_ua = i(v.xdut.xtia.vmxa)*1e6
let i3b_ua = i(v.xdut.xtia.vmxb)*1e6
let dxref_mv = (v(xdut.xa)-v(xdut.xcm.vcmref))*1e3
let dycm_mv = ((v(outp)+v(outn))/2-v(xdut.xcm.vcmref))*1e3
echo "R6: I(M3a) $&i3a_ua uA, I(M3b) $&i3b_ua uA, V(xa) - V(vcmref) $&dxref_mv mV, output common mode - V(vcmref) $&dycm_mv mV"
echo "vos_out_mv = $&vos_out_mv"
ac lin 1 1meg 1meg
let adm = mag(v(outp)-v(outn))
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let asup = mag(v(outp)-v(outn))
let psrr_db = db(ac1.adm/asup)
echo "psrr_db = $&psrr_db"
quit
.endc
.end
