* ctrl_ac: OCOVA control path bandwidth, vctrl (through its 10 kohm) into vn and vp
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=0
VIN    vin 0 dc 0
.control
set num_threads=1
set bw_s = 1e12
set nbw_s = 0
* vctrl steps where the output moves: |dv/dvctrl| at 1 kHz above 0.05 V/V
foreach vc 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 2.9 3.0 3.1 3.2
  alter vctl dc = $vc
  alter @vctl[acmag] = 1
  ac dec 20 1k 100meg
  foreach nd vn vp
    let h = mag(v(xdut.$nd))
    let h0 = h[0]
    if h0 > 0.05
      let hpk = vecmax(h)/h0
      let hpk_db = db(hpk)
      let h3 = h0/sqrt(2)
      let f3 = -1
      meas ac f3 when h=h3 fall=last
      if f3 > 0
        let f3_mhz = f3/1e6
        echo "vctrl $vc V, $nd: $&h0 V/V at 1 kHz, peaking $&hpk_db dB, -3 dB at $&f3_mhz MHz"
        if f3_mhz < $bw_s
          set bw_s = $&f3_mhz
        end
        let nb = $nbw_s + 1
        set nbw_s = $&nb
      else
        echo "vctrl $vc V, $nd: $&h0 V/V at 1 kHz, no -3 dB point below 100 MHz"
      end
    else
      echo "vctrl $vc V, $nd: $&h0 V/V at 1 kHz, not moving"
    end
  end
  destroy all
end
* FIGURE: SLOWEST, IF ANY POINT MOVED
if $nbw_s > 0
  echo "bw_ctrl_mhz = $bw_s"
else
  echo "ctrl_ac: no control point moved vn or vp: no figure"
end
quit
.endc
.end
