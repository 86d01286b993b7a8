* OCOVA bench fixture without the control source (the architecture, Bench fixture): supply,
* bias, inputs and load. fixture.inc adds the control pin's source; the chain bench drives
* vctrl from the ramp DAC instead.
* SUPPLY
* flat PWL: the start-up bench replaces it by its ramp
VDD    vdd 0 dc {vdd} ac 0 pwl(0 {vdd} 1 {vdd})
* BIAS
IBIAS  0 ibias 10u
RBIAS  ibias 0 1meg
CBIAS  ibias 0 1p
* INPUTS
* ideal baluns from vin (inp_s - inn_s = v(vin)) at 0.8 V common mode
VCM    cm 0 0.8
EINP   inp_s cm vin 0 0.5
EINN   inn_s cm vin 0 -0.5
* LNA output impedance, 200 ohm a side; noiseless, the row is the VGA's own noise (R15)
RSRCP  inp_s inp 200 noisy=0
RSRCN  inn_s inn 200 noisy=0
* LOAD
CLOAD  outp outn 1p
