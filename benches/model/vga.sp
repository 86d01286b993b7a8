* model vga: the whole VGA at the model's five control points, 1 and 5 MHz
.include ../../spice/tia.spice
.include ../../spice/vga.spice
.include ../fixture.inc
.param vctrl=0
VIN    vin 0 dc 0 ac 1
.control
set num_threads=1
set numdgt=12
echo "vctrl f_hz a_re a_im" > vga_points.txt
foreach vc 0 0.825 1.65 2.475 3.3
  alter vctl dc = $vc
  foreach fq 1e6 5e6
    ac lin 1 $fq $fq
    let a = v(outp) - v(outn)
    let ar = real(a)
    let ai = imag(a)
    echo "$vc $fq $&ar $&ai" >> vga_points.txt
    destroy all
  end
end
quit
.endc
.end
