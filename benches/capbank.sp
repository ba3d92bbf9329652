capacitor banks against code

vdd vdd 0 {vdd}
vcm cm 0 0.6
vtop top 0 dc 0.6 ac 1

* code bits through a driver-like source impedance
vbit4 bit4 0 0
vbit3 bit3 0 0
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
rbit4 bit4 d4 1k
rbit3 bit3 d3 1k
rbit2 bit2 d2 1k
rbit1 bit1 d1 1k
rbit0 bit0 d0 1k
* complements for the hold switches
enot4 not4 0 vdd bit4 1
enot3 not3 0 vdd bit3 1
enot2 not2 0 vdd bit2 1
enot1 not1 0 vdd bit1 1
enot0 not0 0 vdd bit0 1
rnot4 not4 n4 1k
rnot3 not3 n3 1k
rnot2 not2 n2 1k
rnot1 not1 n1 1k
rnot0 not0 n0 1k

* banks, sw held at vcm through an ammeter, open c2 plates held at vcm's level
vhold hold 0 0.6
xc2 top sw2 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 hold 0 capbank2
vsense2 sw2 cm 0
xc7 top sw7 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 capbank7
vsense7 sw7 cm 0
xc14 top sw14 d4 d3 d2 d1 d0 n4 n3 n2 n1 n0 0 capbank14
vsense14 sw14 cm 0
xcrep top swrep d4 d3 d2 d1 d0 vdd 0 capbank_rep
vsenserep swrep cm 0

.control
op
let supply = v(vdd)
set supply = "$&supply"
set worst = 0
* running sums for each bank's code steps: the previous code's value, the widest and narrowest
* step, and the sum of (code - 15.5) * C for the least-squares slope, the bank's LSB
set prev2 = 0
set prev7 = 0
set prev14 = 0
set prevrep = 0
set max2 = -1
set max7 = -1
set max14 = -1
set maxrep = -1
set min2 = 1e9
set min7 = 1e9
set min14 = 1e9
set minrep = 1e9
set sxy2 = 0
set sxy7 = 0
set sxy14 = 0
set sxyrep = 0

* capacitance in pF at 100 kHz at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let level4 = b4*$supply
  let level3 = b3*$supply
  let level2 = b2*$supply
  let level1 = b1*$supply
  let level0 = b0*$supply
  alter vbit4 dc = $&level4
  alter vbit3 dc = $&level3
  alter vbit2 dc = $&level2
  alter vbit1 dc = $&level1
  alter vbit0 dc = $&level0
  ac lin 1 100k 100k
  let scale = 1e12/(2*pi*100e3)
  let c2 = imag(i(vsense2))*scale
  let c7 = imag(i(vsense7))*scale
  let c14 = imag(i(vsense14))*scale
  let crep = imag(i(vsenserep))*scale
  set c2_$code = "$&c2"
  set c7_$code = "$&c7"
  set c14_$code = "$&c14"
  set crep_$code = "$&crep"

* steps from the previous code
  if $code gt 0
    let step = c2 - $prev2
    if step gt $max2
      set max2 = "$&step"
    end
    if step lt $min2
      set min2 = "$&step"
    end
    let step = c7 - $prev7
    if step gt $max7
      set max7 = "$&step"
    end
    if step lt $min7
      set min7 = "$&step"
    end
    let step = c14 - $prev14
    if step gt $max14
      set max14 = "$&step"
    end
    if step lt $min14
      set min14 = "$&step"
    end
    let step = crep - $prevrep
    if step gt $maxrep
      set maxrep = "$&step"
    end
    if step lt $minrep
      set minrep = "$&step"
    end
  end
  set prev2 = "$&c2"
  set prev7 = "$&c7"
  set prev14 = "$&c14"
  set prevrep = "$&crep"
  let sxy = $sxy2 + ($code - 15.5)*c2
  set sxy2 = "$&sxy"
  let sxy = $sxy7 + ($code - 15.5)*c7
  set sxy7 = "$&sxy"
  let sxy = $sxy14 + ($code - 15.5)*c14
  set sxy14 = "$&sxy"
  let sxy = $sxyrep + ($code - 15.5)*crep
  set sxyrep = "$&sxy"

* single-bit step against a unit taken from the fixed part
  let weight = $code
  if (weight eq 1) or (weight eq 2) or (weight eq 4) or (weight eq 8) or (weight eq 16)
    let error2 = abs((c2 - $c2_0)/(weight*$c2_0/16) - 1)*100
    let error7 = abs((c7 - $c7_0)/(weight*$c7_0/16) - 1)*100
    let error14 = abs((c14 - $c14_0)/(weight*$c14_0/16) - 1)*100
    let errorrep = abs((crep - $crep_0)/(weight*$crep_0/15.5) - 1)*100
    foreach error $&error2 $&error7 $&error14 $&errorrep
      if $error gt $worst
        set worst = "$error"
      end
    end
  end
end

* worst step between adjacent codes against the ideal binary step, in LSB, with the least-squares
* slope over the 32 codes as the LSB (sum of (code - 15.5)^2 is 2728)
let slope = $sxy2/2728
let high = $max2/slope - 1
let low = 1 - $min2/slope
let c2_step = high
if low gt high
  let c2_step = low
end
let slope = $sxy7/2728
let high = $max7/slope - 1
let low = 1 - $min7/slope
let c7_step = high
if low gt high
  let c7_step = low
end
let slope = $sxy14/2728
let high = $max14/slope - 1
let low = 1 - $min14/slope
let c14_step = high
if low gt high
  let c14_step = low
end
let slope = $sxyrep/2728
let high = $maxrep/slope - 1
let low = 1 - $minrep/slope
let crep_step = high
if low gt high
  let crep_step = low
end
let step_worst = c2_step
if c7_step gt step_worst
  let step_worst = c7_step
end
if c14_step gt step_worst
  let step_worst = c14_step
end
if crep_step gt step_worst
  let step_worst = crep_step
end

echo "c2_d0_pf = $c2_0"
echo "c2_d13_pf = $c2_13"
echo "c2_d31_pf = $c2_31"
echo "c7_d0_pf = $c7_0"
echo "c7_d13_pf = $c7_13"
echo "c7_d31_pf = $c7_31"
echo "c14_d0_pf = $c14_0"
echo "c14_d13_pf = $c14_13"
echo "c14_d31_pf = $c14_31"
echo "crep_d0_pf = $crep_0"
echo "crep_d13_pf = $crep_13"
echo "crep_d31_pf = $crep_31"
echo "step_err_pct = $worst"
echo "c2_step_lsb = $&c2_step"
echo "c7_step_lsb = $&c7_step"
echo "c14_step_lsb = $&c14_step"
echo "crep_step_lsb = $&crep_step"
echo "step_worst_lsb = $&step_worst"
.endc
.end
