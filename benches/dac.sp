antq bias DAC staircase, supply current DNL

* From code 3 up each code's current settles to 0.0005 LSB within 320 ns (tt, ss_hot, ss_cold and
* ff_cold, extracted), so it gets 0.5 us and is averaged over its last 0.1 us. Codes 1 and 2 settle
* far more slowly, so the first three codes keep 1 us and the average over 0.4 us.
.param tslow=1u tfast=0.5u slow=3 tavgslow=0.4u tavgfast=0.1u tguard=10n tedge=100p
.func tcode(k) {min(k, slow) * tslow + max(k - slow, 0) * tfast}

* supplies, the qcells on their own so their current is not counted
vdac vdac 0 {vdd}
vcell1 vcell1 0 {vdd}
vcell2 vcell2 0 {vdd}

* PTAT reference through the source's output impedance
bref 0 iref i = 10u * (temper + 273.15) / 300.15
rref iref 0 1meg
cref iref 0 0.2p

* code counter, every edge on a step boundary
vb0 b0src 0 pwl(0 0 {tcode(1)} 0 {tcode(1)+tedge} {vdd} {tcode(2)} {vdd} {tcode(2)+tedge} 0
+ {tcode(3)} 0 {tcode(3)+tedge} {vdd} {tcode(4)} {vdd} {tcode(4)+tedge} 0
+ {tcode(5)} 0 {tcode(5)+tedge} {vdd} {tcode(6)} {vdd} {tcode(6)+tedge} 0
+ {tcode(7)} 0 {tcode(7)+tedge} {vdd} {tcode(8)} {vdd} {tcode(8)+tedge} 0
+ {tcode(9)} 0 {tcode(9)+tedge} {vdd} {tcode(10)} {vdd} {tcode(10)+tedge} 0
+ {tcode(11)} 0 {tcode(11)+tedge} {vdd} {tcode(12)} {vdd} {tcode(12)+tedge} 0
+ {tcode(13)} 0 {tcode(13)+tedge} {vdd} {tcode(14)} {vdd} {tcode(14)+tedge} 0
+ {tcode(15)} 0 {tcode(15)+tedge} {vdd} {tcode(16)} {vdd} {tcode(16)+tedge} 0
+ {tcode(17)} 0 {tcode(17)+tedge} {vdd} {tcode(18)} {vdd} {tcode(18)+tedge} 0
+ {tcode(19)} 0 {tcode(19)+tedge} {vdd} {tcode(20)} {vdd} {tcode(20)+tedge} 0
+ {tcode(21)} 0 {tcode(21)+tedge} {vdd} {tcode(22)} {vdd} {tcode(22)+tedge} 0
+ {tcode(23)} 0 {tcode(23)+tedge} {vdd} {tcode(24)} {vdd} {tcode(24)+tedge} 0
+ {tcode(25)} 0 {tcode(25)+tedge} {vdd} {tcode(26)} {vdd} {tcode(26)+tedge} 0
+ {tcode(27)} 0 {tcode(27)+tedge} {vdd} {tcode(28)} {vdd} {tcode(28)+tedge} 0
+ {tcode(29)} 0 {tcode(29)+tedge} {vdd} {tcode(30)} {vdd} {tcode(30)+tedge} 0
+ {tcode(31)} 0 {tcode(31)+tedge} {vdd})
vb1 b1src 0 pwl(0 0 {tcode(2)} 0 {tcode(2)+tedge} {vdd} {tcode(4)} {vdd} {tcode(4)+tedge} 0
+ {tcode(6)} 0 {tcode(6)+tedge} {vdd} {tcode(8)} {vdd} {tcode(8)+tedge} 0
+ {tcode(10)} 0 {tcode(10)+tedge} {vdd} {tcode(12)} {vdd} {tcode(12)+tedge} 0
+ {tcode(14)} 0 {tcode(14)+tedge} {vdd} {tcode(16)} {vdd} {tcode(16)+tedge} 0
+ {tcode(18)} 0 {tcode(18)+tedge} {vdd} {tcode(20)} {vdd} {tcode(20)+tedge} 0
+ {tcode(22)} 0 {tcode(22)+tedge} {vdd} {tcode(24)} {vdd} {tcode(24)+tedge} 0
+ {tcode(26)} 0 {tcode(26)+tedge} {vdd} {tcode(28)} {vdd} {tcode(28)+tedge} 0
+ {tcode(30)} 0 {tcode(30)+tedge} {vdd})
vb2 b2src 0 pwl(0 0 {tcode(4)} 0 {tcode(4)+tedge} {vdd} {tcode(8)} {vdd} {tcode(8)+tedge} 0
+ {tcode(12)} 0 {tcode(12)+tedge} {vdd} {tcode(16)} {vdd} {tcode(16)+tedge} 0
+ {tcode(20)} 0 {tcode(20)+tedge} {vdd} {tcode(24)} {vdd} {tcode(24)+tedge} 0
+ {tcode(28)} 0 {tcode(28)+tedge} {vdd})
vb3 b3src 0 pwl(0 0 {tcode(8)} 0 {tcode(8)+tedge} {vdd} {tcode(16)} {vdd} {tcode(16)+tedge} 0
+ {tcode(24)} 0 {tcode(24)+tedge} {vdd})
vb4 b4src 0 pwl(0 0 {tcode(16)} 0 {tcode(16)+tedge} {vdd})
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
rb4 b4src b4 1k

* DAC and its load
xdac iref b0 b1 b2 b3 b4 bias vdac 0 antq_bias
xcell1 0 0 bias vcell1 0 antq_qcell
xcell2 0 0 bias vcell2 0 antq_qcell

.csparam tslow={tslow} tfast={tfast} slow={slow} tavgslow={tavgslow} tavgfast={tavgfast} tguard={tguard}
.csparam supply={vdd}
* A 20 ns step gives the DNL of a 2 ns step within 0.2 % (ss_cold, extracted).
.tran 20n {tcode(32)}

.control
save i(vdac) i(vcell1) v(bias)
run
let failures = 0

* supply current at the settled end of every code
* A failed meas keeps its old value, so every result starts from an impossible sign.
let current = vector(32)
let code = 0
while code < 32
  let finish = (code + 1) * tslow - tguard
  let start = finish - tavgslow
  if code >= slow
    let finish = slow * tslow + (code + 1 - slow) * tfast - tguard
    let start = finish - tavgfast
  end
  let idac = 1
  meas tran idac avg i(vdac) from=$&start to=$&finish
  if idac >= 0
    echo "Error: no supply current at code $&code"
    let failures = failures + 1
  end
  let current[code] = -idac
  let code = code + 1
end

* cell current and bias at code 31
let finish = slow * tslow + (32 - slow) * tfast - tguard
let start = finish - tavgfast
let icell = 1
let vbias = -1
meas tran icell avg i(vcell1) from=$&start to=$&finish
meas tran vbias avg v(bias) from=$&start to=$&finish
if icell >= 0
  echo "Error: no cell current at code 31"
  let failures = failures + 1
end
if vbias < 0
  echo "Error: no bias voltage at code 31"
  let failures = failures + 1
end

* worst DNL, checked first on two staircases with known answers
let ramp = vector(32)
let case = 0
while case < 3
  if case = 0
    let input = 1e-6 * (ramp + 0.5 * (ramp ge 16))
    let expected = 1.5 / (31.5 / 31) - 1
    let expected_code = 16
  end
  if case = 1
    let input = 1e-6 * (ramp - 0.6 * (ramp ge 8))
    let expected = 1 - 0.4 / (30.4 / 31)
    let expected_code = 8
  end
  if case = 2
    let input = current
  end
  let lsb = (input[31] - input[0]) / 31
  let dnl = (input[1,31] - input[0,30]) / lsb - 1
  let worst = vecmax(abs(dnl))
  let worst_code = 0
  let step = 0
  while step < 31
    if abs(dnl[step]) >= worst
      let worst_code = step + 1
    end
    let step = step + 1
  end
  if case < 2
    if abs(worst - expected) > 1e-6 | worst_code <> expected_code
      echo "Error: DNL check $&case gave $&worst at code $&worst_code"
      let failures = failures + 1
    end
  end
  let case = case + 1
end

if failures = 0
  echo "worst step: into code $&worst_code"

  * per-code curves in the run folder, written by echo so that nothing new is printed
  echo "code,current_a" > dac_current.csv
  echo "code,dnl_lsb" > dac_dnl.csv
  let code = 0
  while code < 32
    let value = current[code]
    echo "$&code,$&value" >> dac_current.csv
    if code > 0
      let value = dnl[code - 1]
      echo "$&code,$&value" >> dac_dnl.csv
    end
    let code = code + 1
  end

  let dnl_max_lsb = worst
  let headroom_v = supply - vbias
  let cell_ma_code31 = -icell * 1e3
  let dac_ua_code0 = current[0] * 1e6
  let dac_ua_code31 = current[31] * 1e6
  print dnl_max_lsb headroom_v cell_ma_code31 dac_ua_code0 dac_ua_code31
else
  echo "Error: $&failures checks failed, no figures printed"
end
.endc
