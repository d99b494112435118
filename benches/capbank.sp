* antq_capbank: capacitance and Q per code at 2.44 GHz

xdut res f0 f1 f2 f3 vdd vss antq_capbank

* supplies and code pins
vsup vdd 0 {vdd}
vgnd vss 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0

* res drive from 50 ohm
vrf src 0 dc 0 ac 1 sin(0 0.3 2.44g)
rsrc src res 50

* Known answer for the measurement: 1 pF in series with 1.6 ohm reads 0.99940 pF and Q = 40.767
* at 2.44 GHz.
vref srcref 0 dc 0 ac 1
rsref srcref ref 50
cref ref refmid 1p
rref refmid 0 1.6

.control
set num_threads=1
let vd = @vsup[dc]
let omega = 2*pi*2.44e9
define cshunt(y) imag(y)/omega
define qshunt(y) imag(y)/real(y)

* Results are kept in the const plot, because every ac run opens a plot of its own. A code
* that never runs stays at -1 and fails the check below.
let cap = vector(16)*0 - 1
let qual = vector(16)*0 - 1
let cknown = 0
let qknown = 0
let ares = 0
let code = 0
while code lt 16
  let b0 = vd*(code % 2)
  let b1 = vd*(floor(code/2) % 2)
  let b2 = vd*(floor(code/4) % 2)
  let b3 = vd*(floor(code/8) % 2)
  alter vf0 dc = $&b0
  alter vf1 dc = $&b1
  alter vf2 dc = $&b2
  alter vf3 dc = $&b3
  ac lin 1 2.44g 2.44g
  let ydut = -i(vrf)/v(res)
  let const.cap[code] = cshunt(ydut)
  let const.qual[code] = qshunt(ydut)
  if code eq 0
    let yref = -i(vref)/v(ref)
    let const.cknown = cshunt(yref)
    let const.qknown = qshunt(yref)
    let const.ares = abs(v(res))
  end
  setplot const
  let code = code + 1
end
setplot const

* measurement self-test: known branch, then worst picks in both orders
let rise = vector(4)
let rise[1] = 5e-15
let rise[2] = 15e-15
let rise[3] = 30e-15
let fall = rise[3] - rise[3,0]
let upstep = rise[1,3] - rise[0,2]
let downstep = fall[1,3] - fall[0,2]
let pass = 0
let pass = (abs(cknown/0.99940e-12 - 1) lt 1e-4) * (abs(qknown/40.767 - 1) lt 1e-4)
let pass = pass * (abs(vecmin(upstep) - 5e-15) lt 1e-18) * (abs(vecmax(upstep) - 15e-15) lt 1e-18)
let pass = pass * (abs(vecmin(downstep) - 5e-15) lt 1e-18) * (abs(vecmax(downstep) - 15e-15) lt 1e-18)
if pass lt 1
  echo capbank: measurement self-test failed
  quit 1
end

* every code gives a positive C and Q
let pass = 0
let pass = (vecmin(cap) gt 0) * (vecmin(qual) gt 0) * (vecmax(cap) lt 1e-9) * (vecmax(qual) lt 1e6)
if pass lt 1
  echo capbank: no valid admittance at some code
  quit 1
end

let step = cap[1,15] - cap[0,14]
let c_code0_ff = cap[0]*1e15
let c_code8_ff = cap[8]*1e15
let c_code15_ff = cap[15]*1e15
let step_min_ff = vecmin(step)*1e15
let step_max_ff = vecmax(step)*1e15
let q_code0 = qual[0]
let q_code8 = qual[8]
let q_code15 = qual[15]
let q_min = vecmin(qual)
print c_code0_ff c_code8_ff c_code15_ff step_min_ff step_max_ff
print q_code0 q_code8 q_code15 q_min

* off switches under 300 mV peak at res
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
let amp = 0.3/ares
alter @vrf[sin] = [ 0 $&amp 2.44g ]
tran 1p 8n 4n
let res_peak_v = (vecmax(v(res)) - vecmin(v(res)))/2
let off_drain_min_v = vecmin(v(xdut.d0_0))
let other = vecmin(v(xdut.d3_7))
if other lt off_drain_min_v
  let off_drain_min_v = other
end
let off_gate_max_v = vecmax(v(xdut.g0_0))
let other = vecmax(v(xdut.g3_7))
if other gt off_gate_max_v
  let off_gate_max_v = other
end
let pass = 0
let pass = abs(res_peak_v/0.3 - 1) lt 0.02
if pass lt 1
  echo capbank: res swing is not 300 mV peak
  quit 1
end
print res_peak_v off_drain_min_v off_gate_max_v
quit 0
.endc

.end
