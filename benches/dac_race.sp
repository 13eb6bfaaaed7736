dac_race: phase-1 latches against logic that moves at the rise of CLK
* ------------------------------------------------------------------------------
* dac_race.sp      DAC codes and trim held through phase 2
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clkgen.spice
.include ../cells/dac_logic.spice

.param vdd=1.8
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

VDDG vddg 0 {vdd}
VDDL vddl 0 {vdd}

VCLK clk0 0 PULSE(0 {vdd} 10n 0.3n 0.3n 49.7n 100n)
RCLK clk0 clk 100

XGEN clk 0 phi1 phi1b phi1e phi1eb phi2 phi2b latch vddg 0 clkgen

* MDAC switch gates
CL1 phi1   0 200f
CL2 phi1b  0 200f
CL3 phi1e  0 200f
CL4 phi1eb 0 200f
CL5 phi2   0 200f
CL6 phi2b  0 200f
CL7 latch  0 80f

* ------------------------------------------------------------------------------
* Calibration logic and comparator word
* ------------------------------------------------------------------------------

* FORCE, FCODE and TRIM move 0.2 ns after the middle of the CLK rise, while
* PHI2 is still high. The comparator word moves 3 ns after CLK falls.
VFORCE force0 0 PWL(0n {vdd} 110.35n {vdd} 110.65n 0 210.35n 0 210.65n {vdd} 310.35n {vdd} 310.65n {vdd} 410.35n {vdd} 410.65n 0 510.35n 0 510.65n {vdd} 610.35n {vdd} 610.65n 0)
RFORCE force0 force 100
VFCODE5 fcode50 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n 0 310.35n 0 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n 0)
RFCODE5 fcode50 fcode5 100
VFCODE4 fcode40 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n 0 310.35n 0 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n 0)
RFCODE4 fcode40 fcode4 100
VFCODE3 fcode30 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n {vdd})
RFCODE3 fcode30 fcode3 100
VFCODE2 fcode20 0 PWL(0n {vdd} 110.35n {vdd} 110.65n {vdd} 210.35n {vdd} 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n {vdd} 610.35n {vdd} 610.65n {vdd})
RFCODE2 fcode20 fcode2 100
VFCODE1 fcode10 0 PWL(0n {vdd} 110.35n {vdd} 110.65n {vdd} 210.35n {vdd} 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n {vdd} 610.35n {vdd} 610.65n {vdd})
RFCODE1 fcode10 fcode1 100
VFCODE0 fcode00 0 PWL(0n {vdd} 110.35n {vdd} 110.65n {vdd} 210.35n {vdd} 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n {vdd} 610.35n {vdd} 610.65n {vdd})
RFCODE0 fcode00 fcode0 100
VTRIM5 trim50 0 PWL(0n {vdd} 110.35n {vdd} 110.65n 0 210.35n 0 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n {vdd})
RTRIM5 trim50 trim5 100
VTRIM4 trim40 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n 0 310.35n 0 310.65n {vdd} 410.35n {vdd} 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n {vdd})
RTRIM4 trim40 trim4 100
VTRIM3 trim30 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n 0)
RTRIM3 trim30 trim3 100
VTRIM2 trim20 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n 0 310.35n 0 310.65n {vdd} 410.35n {vdd} 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n 0)
RTRIM2 trim20 trim2 100
VTRIM1 trim10 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n {vdd} 310.35n {vdd} 310.65n 0 410.35n 0 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n {vdd})
RTRIM1 trim10 trim1 100
VTRIM0 trim00 0 PWL(0n 0 110.35n 0 110.65n {vdd} 210.35n {vdd} 210.65n 0 310.35n 0 310.65n {vdd} 410.35n {vdd} 410.65n {vdd} 510.35n {vdd} 510.65n 0 610.35n 0 610.65n {vdd})
RTRIM0 trim00 trim0 100
VT5 t50 0 PWL(0n 0 163n 0 163.3n 0 263n 0 263.3n 0 363n 0 363.3n {vdd} 463n {vdd} 463.3n 0 563n 0 563.3n 0 663n 0 663.3n 0)
RT5 t50 t5 100
VT4 t40 0 PWL(0n 0 163n 0 163.3n {vdd} 263n {vdd} 263.3n 0 363n 0 363.3n {vdd} 463n {vdd} 463.3n 0 563n 0 563.3n 0 663n 0 663.3n 0)
RT4 t40 t4 100
VT3 t30 0 PWL(0n 0 163n 0 163.3n {vdd} 263n {vdd} 263.3n 0 363n 0 363.3n {vdd} 463n {vdd} 463.3n 0 563n 0 563.3n 0 663n 0 663.3n {vdd})
RT3 t30 t3 100
VT2 t20 0 PWL(0n 0 163n 0 163.3n {vdd} 263n {vdd} 263.3n 0 363n 0 363.3n {vdd} 463n {vdd} 463.3n {vdd} 563n {vdd} 563.3n 0 663n 0 663.3n {vdd})
RT2 t20 t2 100
VT1 t10 0 PWL(0n {vdd} 163n {vdd} 163.3n {vdd} 263n {vdd} 263.3n 0 363n 0 363.3n {vdd} 463n {vdd} 463.3n {vdd} 563n {vdd} 563.3n 0 663n 0 663.3n {vdd})
RT1 t10 t1 100
VT0 t00 0 PWL(0n {vdd} 163n {vdd} 163.3n {vdd} 263n {vdd} 263.3n {vdd} 363n {vdd} 363.3n {vdd} 463n {vdd} 463.3n {vdd} 563n {vdd} 563.3n 0 663n 0 663.3n {vdd})
RT0 t00 t0 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT t5 t4 t3 t2 t1 t0 force fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ trim5 trim4 trim3 trim2 trim1 trim0 phi1 phi2 dacp2 dacp1 dacp0 dacn2 dacn1 dacn0
+ trimq5 trimq4 trimq3 trimq2 trimq1 trimq0 vddl 0 dac_logic

* Switch driver inputs
CO1  dacp2  0 20f
CO2  dacp1  0 20f
CO3  dacp0  0 20f
CO4  dacn2  0 20f
CO5  dacn1  0 20f
CO6  dacn0  0 20f
CO7  trimq5 0 20f
CO8  trimq4 0 20f
CO9  trimq3 0 20f
CO10 trimq2 0 20f
CO11 trimq1 0 20f
CO12 trimq0 0 20f

.save v(phi1) v(phi1e) v(phi2) v(vddl) v(dacp2) v(dacp1) v(dacp0) v(dacn2) v(dacn1) v(dacn0) v(trimq5) v(trimq4) v(trimq3) v(trimq2) v(trimq1) v(trimq0)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* A phase-2 interval is checked from 5 ns after PHI2 rises, by when the word
* has settled, to the fall of PHI2. Any edge of a DAC code or TRIMQ inside it
* marks the interval. The code read at mid phase 2 is compared with the
* expected one, and the DAC codes must be low again before phase 1 starts.
.control
tran 0.01n 700n 0 0.2n
meas tran vsupply avg v(vddl) from=0 to=100n
let half = vsupply / 2
let n  = length(time)
let t1 = time[1,n-1]
let race  = 0
let wrong = 0
let clear = 1e3
let dacany = 0 * time
let dacany = dacany + (v(dacp2) gt half)
let dacany = dacany + (v(dacp1) gt half)
let dacany = dacany + (v(dacp0) gt half)
let dacany = dacany + (v(dacn2) gt half)
let dacany = dacany + (v(dacn1) gt half)
let dacany = dacany + (v(dacn0) gt half)
let dacany = dacany gt 0.5
let b0 = v(dacp2) gt half
let e0 = abs(b0[1,n-1] - b0[0,n-2])
let b1 = v(dacp1) gt half
let e1 = abs(b1[1,n-1] - b1[0,n-2])
let b2 = v(dacp0) gt half
let e2 = abs(b2[1,n-1] - b2[0,n-2])
let b3 = v(dacn2) gt half
let e3 = abs(b3[1,n-1] - b3[0,n-2])
let b4 = v(dacn1) gt half
let e4 = abs(b4[1,n-1] - b4[0,n-2])
let b5 = v(dacn0) gt half
let e5 = abs(b5[1,n-1] - b5[0,n-2])
let b6 = v(trimq5) gt half
let e6 = abs(b6[1,n-1] - b6[0,n-2])
let b7 = v(trimq4) gt half
let e7 = abs(b7[1,n-1] - b7[0,n-2])
let b8 = v(trimq3) gt half
let e8 = abs(b8[1,n-1] - b8[0,n-2])
let b9 = v(trimq2) gt half
let e9 = abs(b9[1,n-1] - b9[0,n-2])
let b10 = v(trimq1) gt half
let e10 = abs(b10[1,n-1] - b10[0,n-2])
let b11 = v(trimq0) gt half
let e11 = abs(b11[1,n-1] - b11[0,n-2])
let edges = e0 + e1 + e2 + e3 + e4 + e5 + e6 + e7 + e8 + e9 + e10 + e11

* Expected code of each phase-2 interval, DACP2..0, DACN2..0, TRIMQ5..0
compose expected values 0 0 0 0 0 0 1 0 0 0 0 0 0 1 1 0 0 0 0 1 1 1 1 1 0 0 1 0 0 0 1 0 1 0 1 0 0 0 0 1 1 1 0 1 0 1 0 1 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 1 0 0 1 1

let k = 1
while k < 7
  let tstart = 0
  let tstop  = 0
  let tnext  = 0
  meas tran p2rise when v(phi2)=$&half  rise=$&k
  meas tran p2fall when v(phi2)=$&half  fall=1 td=$&p2rise
  meas tran p1rise when v(phi1e)=$&half rise=1 td=$&p2fall
  let inside = (t1 gt p2rise + 5n) and (t1 lt p2fall)
  if mean(edges * inside) > 0
    let race = race + 1
  end
  let mid = (p2rise + p2fall) / 2
  let bad = 0
  meas tran l0 find v(dacp2) at=$&mid
  let idx = 12 * (k - 1) + 0
  let bad = bad + abs((l0 gt half) - expected[$&idx])
  meas tran l1 find v(dacp1) at=$&mid
  let idx = 12 * (k - 1) + 1
  let bad = bad + abs((l1 gt half) - expected[$&idx])
  meas tran l2 find v(dacp0) at=$&mid
  let idx = 12 * (k - 1) + 2
  let bad = bad + abs((l2 gt half) - expected[$&idx])
  meas tran l3 find v(dacn2) at=$&mid
  let idx = 12 * (k - 1) + 3
  let bad = bad + abs((l3 gt half) - expected[$&idx])
  meas tran l4 find v(dacn1) at=$&mid
  let idx = 12 * (k - 1) + 4
  let bad = bad + abs((l4 gt half) - expected[$&idx])
  meas tran l5 find v(dacn0) at=$&mid
  let idx = 12 * (k - 1) + 5
  let bad = bad + abs((l5 gt half) - expected[$&idx])
  meas tran l6 find v(trimq5) at=$&mid
  let idx = 12 * (k - 1) + 6
  let bad = bad + abs((l6 gt half) - expected[$&idx])
  meas tran l7 find v(trimq4) at=$&mid
  let idx = 12 * (k - 1) + 7
  let bad = bad + abs((l7 gt half) - expected[$&idx])
  meas tran l8 find v(trimq3) at=$&mid
  let idx = 12 * (k - 1) + 8
  let bad = bad + abs((l8 gt half) - expected[$&idx])
  meas tran l9 find v(trimq2) at=$&mid
  let idx = 12 * (k - 1) + 9
  let bad = bad + abs((l9 gt half) - expected[$&idx])
  meas tran l10 find v(trimq1) at=$&mid
  let idx = 12 * (k - 1) + 10
  let bad = bad + abs((l10 gt half) - expected[$&idx])
  meas tran l11 find v(trimq0) at=$&mid
  let idx = 12 * (k - 1) + 11
  let bad = bad + abs((l11 gt half) - expected[$&idx])
  if bad > 0
    let wrong = wrong + 1
  end
  let after = (t1 gt p2fall - 1n) and (t1 lt p2fall + 20n)
  let lastfall = vecmax(t1 * dacany[1,n-1] * after)
  let margin = (p1rise - lastfall) * 1e9
  if margin < clear
    let clear = margin
  end
  let k = k + 1
end

echo "race_errors = $&race"
echo "code_errors = $&wrong"
echo "dac_clear_ns = $&clear"
.endc

.end
