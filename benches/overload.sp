* overload: OCOVA overload recovery at maximum gain (vctrl = 3.3 V), 5 MHz burst at 10x the input for 400 mVppd out
.include ../spice/tia.spice
.include ../spice/vga.spice
.include fixture.inc
.param vctrl=3.3
* INPUT: AC UNIT FOR THE GAIN, TONE OF AMPLITUDE V(AMP) FOR THE TRANSIENT
VIN    vin vt dc 0 ac 1
VAMP   amp 0 dc 0 pwl(0 0 1 0)
BTONE  vt 0 v = v(amp)*sin(2*pi*5meg*time)
.control
set num_threads=1
* INPUT FOR 400 MVPPD OUT AT 5 MHZ
ac lin 1 5meg 5meg
let a5 = mag(v(outp)-v(outn))
let vin400 = 0.2/a5
let vsm = vin400/10
let vbu = vin400*10
let gdb = db(a5)
echo "gain at 5 MHz $&gdb dB: $&vin400 V peak differential in for 400 mVppd out"
echo "overdrive: burst $&vbu V peak differential in, 10x that input (4 Vppd out if linear), 15 periods from 1 us to 4 us; small tone $&vsm V peak (40 mVppd out)"
set vsm_s = $&vsm
set vbu_s = $&vbu
destroy all
* SMALL TONE, BURST 1 TO 4 US, SMALL TONE
* switched at zero crossings of the 5 MHz sine
alter @vamp[pwl] = [ 0 $vsm_s 1u $vsm_s 1.001u $vbu_s 4u $vbu_s 4.001u $vsm_s ]
tran 2n 14u 0 2n
let vop = v(outp)
let von = v(outn)
let vod = v(outp)-v(outn)
let bw = (time gt 1.2u) * (time lt 4u)
let vmax = vecmax(vod*bw)
let vmin = vecmin(vod*bw)
let swb = vmax - vmin
let opmax = vecmax(vop*bw)
let opmin = vecmin(vop*bw + 5*(1-bw))
echo "burst: output $&swb Vppd differential, outp from $&opmin V to $&opmax V"
linearize vop von vod
* ONE PERIOD: 100 SAMPLES OF 2 NS
let nw = 100
let n = length(time)
let ph = 2*pi*5meg*time
let cc = avg(vod*cos(ph))*(vector(n)+1)
let cs = avg(vod*sin(ph))*(vector(n)+1)
let cp = avg(vop)*(vector(n)+1)
let cn = avg(von)*(vector(n)+1)
let ii = cc[nw,n-1] - cc[0,n-1-nw]
let qq = cs[nw,n-1] - cs[0,n-1-nw]
let env = 2*sqrt(ii^2 + qq^2)/nw
let dcp = (cp[nw,n-1] - cp[0,n-1-nw])/nw
let dcn = (cn[nw,n-1] - cn[0,n-1-nw])/nw
let tc = time[nw,n-1] - 99n
* SMALL-SIGNAL REFERENCE BEFORE THE BURST, CHECK AT THE END
let rw = (tc gt 0.4u) * (tc lt 0.85u)
let ew = (tc gt 13u) * (tc lt 13.85u)
let eref = mean(env*rw)/mean(rw)
let pref = mean(dcp*rw)/mean(rw)
let nref = mean(dcn*rw)/mean(rw)
let eend = mean(env*ew)/mean(ew)
let pend = mean(dcp*ew)/mean(ew)
let nend = mean(dcn*ew)/mean(ew)
let de = db(eend/eref)
let dp = (pend - pref)*1e3
let dn = (nend - nref)*1e3
let swr = 2*eref*1e3
echo "small signal before the burst: $&swr mVppd out, outp $&pref V, outn $&nref V; at the end: $&de dB, $&dp mV, $&dn mV from it"
* LAST TIME OUTSIDE 1 DB AND 20 MV
let aw = tc gt 4u
let oute = (abs(db(env/eref)) gt 1) * aw
let outd = (((abs(dcp - pref) gt 20m) + (abs(dcn - nref) gt 20m)) gt 0) * aw
let tle = vecmax(oute*tc)
let tld = vecmax(outd*tc)
let tre = (tle + 2n - 4u)*1e6
let trd = (tld + 2n - 4u)*1e6
echo "back within 1 dB of the small-signal amplitude after $&tre us, each output within 20 mV of its DC after $&trd us"
if abs(de) < 0.1 & abs(dp) < 2 & abs(dn) < 2 & tle > 4u & tld > 4u
  let t_recover_us = tre
  if trd > tre
    let t_recover_us = trd
  end
  echo "t_recover_us = $&t_recover_us"
else
  echo "overload: not recovered by the end of the run, or no crossing after the burst: no figure"
end
quit
.endc
.end
