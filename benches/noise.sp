* noise: OCOVA input-referred noise density at 1 MHz, maximum gain (vctrl = 3.3 V), from .noise
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
noise v(outp,outn) vin lin 1 1meg 1meg 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
let gain_db = db(onoise_spectrum/inoise_spectrum)
echo "gain at 1 MHz: $&gain_db dB"
echo "vn_nv = $&vn_nv"
* R11: EVERY GENERATOR, FOR THE SHARES
write noise_contrib.raw
* SPECTRUM FOR THE DATASHEET, 10 KHZ TO 100 MHZ
* the new spectrum plot comes before its integrated-noise plot
noise v(outp,outn) vin dec 5 10k 100meg
setplot previous
let vn_in = inoise_spectrum
let vn_out = onoise_spectrum
let nsp = length(vn_in)
echo "spectrum: $&nsp points, 10 kHz to 100 MHz, to noise_spectrum.txt"
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt vn_in vn_out
quit
.endc
.end
