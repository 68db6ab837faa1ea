hortherm loop bench: replica-bias loop broken at vbp, return ratio at trim codes 0, 64 and 127
* The loop is cut between ht_rbamp's output (vbp_a) and the ring's loads (vbp_r): a 1 GH inductor
* keeps the DC path, a 1 F capacitor injects the AC test signal at vbp_r. The return ratio is
* T = -v(vbp_a)/v(vbp_r); negative feedback has T > 0 at low frequency. The phase margin is
* 180 + phase(T) where |T| = 1; with positive low-frequency feedback (finding DR1) the bench prints
* the margin less 180 C, which is <= 0. ht_rbamp's vbp node keeps its decoupling capacitor; the
* ring's 24 load gates sit on the injected side.
.include cells/hortherm.spice
VDD VDD 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 {vdd}
Xiref VDD 0 nbias vswref vpb VDD ht_iref
Xtdac VDD 0 nbias vpb t0 t1 t2 t3 t4 t5 t6 vbn vbnc VDD ht_tdac
Xamp  VDD 0 nbias vswref vrep vbp_a VDD ht_rbamp
Xring VDD 0 vbn vbnc vbp_r vrep ringp ringn ht_ring
Xd2s  VDD 0 nbias ringp ringn clk VDD ht_d2s
Lbrk vbp_a vbp_r 1e9
Cinj inj vbp_r 1
Vinj inj 0 dc 0 ac 1
.control
set units = degrees
let pms = vector(3)
let codes = vector(3)
let codes[0] = 0
let codes[1] = 64
let codes[2] = 127
let i = 0
while i < 3
  let c = codes[i]
  let vh = @vdd[dc]
  let b = 0
  while b < 7
    let bit = floor(c / 2^b) - 2 * floor(c / 2^(b+1))
    let lvl = bit * vh
    alter vt$&b dc = $&lvl
    let b = b + 1
  end
  ac dec 40 10 10g
  let tr = -v(vbp_a) / v(vbp_r)
  let lf = real(tr[0])
  meas ac fu when vdb(vbp_a)=0 fall=1
  let ph = cph(tr)
  meas ac phu find ph at=fu
  let pm = 180 + phu
  if lf < 0
    let pm = pm - 180
  end
  echo "pm_code$&c = $&pm"
  echo "lf_gain_code$&c = $&lf"
  echo "fu_code$&c = $&fu"
  let pms[i] = pm
  let i = i + 1
end
let worst = pms[0]
if pms[1] < worst
  let worst = pms[1]
end
if pms[2] < worst
  let worst = pms[2]
end
echo "phase_margin_deg = $&worst"
rusage all
.endc
.end
