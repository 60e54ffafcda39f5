* ring_kitinv31: frequency, stage delay, swing, half-period spread and energy after extraction
xring out vdd 0 ring_kitinv31
vdd vdd 0 {vdd}
.ic v(xring.c1)=0
.options klu
.tran 10p {25n * ring_span} 0 30p

.control
run
let stages = 31
let half = vecmax(v(vdd)) / 2

* rises 3 to 7 and the falls between them: periods 3 to 6 after two to settle
meas tran r3 when v(xring.c1)=$&half rise=3
meas tran f3 when v(xring.c1)=$&half fall=3
meas tran r4 when v(xring.c1)=$&half rise=4
meas tran f4 when v(xring.c1)=$&half fall=4
meas tran r5 when v(xring.c1)=$&half rise=5
meas tran f5 when v(xring.c1)=$&half fall=5
meas tran r6 when v(xring.c1)=$&half rise=6
meas tran f6 when v(xring.c1)=$&half fall=6
meas tran r7 when v(xring.c1)=$&half rise=7
* high and low halves apart, because a ring of unequal edges has an unequal duty cycle
let highs = vector(4)
let highs[0] = f3 - r3
let highs[1] = f4 - r4
let highs[2] = f5 - r5
let highs[3] = f6 - r6
let lows = vector(4)
let lows[0] = r4 - f3
let lows[1] = r5 - f4
let lows[2] = r6 - f5
let lows[3] = r7 - f6

meas tran high max v(xring.c1) from=$&r3 to=$&r7
meas tran low min v(xring.c1) from=$&r3 to=$&r7
meas tran charge integ i(vdd) from=$&r3 to=$&r7

let t_other = 0
let period = (r7 - r3) / 4
let freq_mhz = 1e-6 / period
let stage_ps = 1e12 * (period / 2 - t_other) / stages
let t_other_ps = 1e12 * t_other
let swing_pct = 100 * (high - low) / (2 * half)
let spread_high = 100 * (vecmax(highs) - vecmin(highs)) / mean(highs)
let spread_low = 100 * (vecmax(lows) - vecmin(lows)) / mean(lows)
let spread_pct = spread_high
if spread_low > spread_high
  let spread_pct = spread_low
end
let energy_fj = -1e15 * charge * 2 * half / (4 * 2 * stages)
echo "freq_mhz = $&freq_mhz"
echo "stage_ps = $&stage_ps"
echo "t_other_ps = $&t_other_ps"
echo "swing_pct = $&swing_pct"
echo "spread_pct = $&spread_pct"
echo "energy_fj = $&energy_fj"
.endc
.end
