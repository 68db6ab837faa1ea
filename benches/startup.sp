hortherm startup bench: reference, DAC and divider from a 1 ms supply ramp
* ht_iref and ht_tdac at code 64 from a 0 -> vdd ramp of 1 ms. Two sense devices outside the cells read
* the chain: a copy of the nbias unit (Iref) and one tail unit stack (the DAC's output current), both
* with their drains held at 0.6 V. t_start_us is the time after the ramp's end at which both currents
* and vswref last leave 1 % of their final values (final: the mean of the last 10 us); a band that
* is never crossed (no overshoot) sets no time, so those measures may fail. A reference
* that never started reads under half its target current and prints the whole window, 100 us.
.include cells/hortherm.spice
VDD VDD 0 PWL(0 0 1m {vdd})
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 VDD 0
Xiref VDD 0 nbias vswref vpb VDD ht_iref
Xtdac VDD 0 nbias vpb t0 t1 t2 t3 t4 t5 t6 vbn vbnc VDD ht_tdac
Vsi si 0 0.6
XMsi si nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsd sd 0 0.6
XMsc sd vbnc sx 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMst sx vbn 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=16 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.control
save i(Vsi) i(Vsd) v(vswref) v(VDD)
tran 0.2u 1.1m
let iref = -i(Vsi)
let idac = -i(Vsd)
let swr = v(VDD) - v(vswref)
meas tran ifin avg iref from=1.09m to=1.1m
meas tran dfin avg idac from=1.09m to=1.1m
meas tran sfin avg swr from=1.09m to=1.1m
let tmax = 0
if ifin < 0.5u
  let tmax = 100
else
  let t1 = 0
  let t2 = 0
  let t3 = 0
  let t4 = 0
  let t5 = 0
  let t6 = 0
  let hi = 1.01 * ifin
  let lo = 0.99 * ifin
  meas tran t1 when iref=hi cross=last
  meas tran t2 when iref=lo cross=last
  let hi = 1.01 * dfin
  let lo = 0.99 * dfin
  meas tran t3 when idac=hi cross=last
  meas tran t4 when idac=lo cross=last
  let hi = 1.01 * sfin
  let lo = 0.99 * sfin
  meas tran t5 when swr=hi cross=last
  meas tran t6 when swr=lo cross=last
  let tmax = t1
  if t2 > tmax
    let tmax = t2
  end
  if t3 > tmax
    let tmax = t3
  end
  if t4 > tmax
    let tmax = t4
  end
  if t5 > tmax
    let tmax = t5
  end
  if t6 > tmax
    let tmax = t6
  end
  let tmax = (tmax - 1m) * 1e6
  if tmax < 0
    let tmax = 0
  end
end
echo "t_start_us = $&tmax"
let ifin_ua = ifin * 1e6
echo "iref_final_ua = $&ifin_ua"
rusage all
.endc
.end
