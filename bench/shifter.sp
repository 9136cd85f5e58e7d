* ----------------------------------------------------------------------------
* shifter.sp  level shifter edges, idle current and reset state
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Each shifter has its own AVDD ammeter. The crossing copy runs at DVDD 1.08 V against
* AVDD 3.6 V at every process corner, and the reset copies see DVDD absent.
vavdd      AVDD       0 {vdd}
vdvdd      DVDD       0 {dvdd}
vavdd_main AVDD       AVDD_MAIN  0
vavdd_wrong AVDD      AVDD_WRONG 0
vavdd_right AVDD      AVDD_RIGHT 0
vavdd_x    AVDD_X     0 3.6
vdvdd_x    DVDD_X     0 1.08
vdvdd_off  DVDD_OFF   0 0
vswitch    SWITCH     0 1.5

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

* A rises at 1 us and falls at 3 us, each supply's copy at its own DVDD.
vin        IN_SRC     0 PULSE(0 {dvdd} 1u 1n 1n 2u 10u)
rin        IN_SRC     IN         100
vin_x      IN_X_SRC   0 PULSE(0 1.08 1u 1n 1n 2u 10u)
rin_x      IN_X_SRC   IN_X       100
rin_off    IN_OFF     0          100

xbuf       A          IN         DVDD     0 sg13g2_buf_1
xbuf_x     A_X        IN_X       DVDD_X   0 sg13g2_buf_1
xbuf_wrong A_WRONG    IN_OFF     DVDD_OFF 0 sg13g2_buf_1
xbuf_right A_RIGHT    IN_OFF     DVDD_OFF 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Shifters
* ----------------------------------------------------------------------------

xmain      DVDD     AVDD_MAIN  0 A       Y       YB       level_shifter
xcross     DVDD_X   AVDD_X     0 A_X     Y_X     YB_X     level_shifter
xwrong     DVDD_OFF AVDD_WRONG 0 A_WRONG Y_WRONG YB_WRONG level_shifter
xright     DVDD_OFF AVDD_RIGHT 0 A_RIGHT Y_RIGHT YB_RIGHT level_shifter

* Each reset copy starts from one latch state, with DVDD absent from the first instant.
.ic v(xwrong.x1)=0 v(xwrong.x2)={vdd} v(xright.x1)={vdd} v(xright.x2)=0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* One set's pair of bus switches, the heaviest gate load in the channel, on each output
xload_n1   SWITCH Y    SWITCH 0    sg13_hv_nmos w=8u  l=0.45u ng=2
xload_n2   SWITCH Y    SWITCH 0    sg13_hv_nmos w=8u  l=0.45u ng=2
xload_p1   SWITCH YB   SWITCH AVDD sg13_hv_pmos w=20u l=0.45u ng=4
xload_p2   SWITCH YB   SWITCH AVDD sg13_hv_pmos w=20u l=0.45u ng=4
xwire_y    Y    0 cparasitic C=10f
xwire_yb   YB   0 cparasitic C=10f

xload_xn1  SWITCH_X Y_X  SWITCH_X 0      sg13_hv_nmos w=8u  l=0.45u ng=2
xload_xn2  SWITCH_X Y_X  SWITCH_X 0      sg13_hv_nmos w=8u  l=0.45u ng=2
xload_xp1  SWITCH_X YB_X SWITCH_X AVDD_X sg13_hv_pmos w=20u l=0.45u ng=4
xload_xp2  SWITCH_X YB_X SWITCH_X AVDD_X sg13_hv_pmos w=20u l=0.45u ng=4
xwire_xy   Y_X  0 cparasitic C=10f
xwire_xyb  YB_X 0 cparasitic C=10f
vswitch_x  SWITCH_X 0 1.5

* Supply levels for the measures
.csparam vdd={vdd}
.csparam dvdd={dvdd}

.control
set num_threads=1
save v(A) v(Y) v(YB) v(A_X) v(Y_X) v(YB_X) v(Y_WRONG) v(YB_WRONG) v(Y_RIGHT) v(YB_RIGHT)
+ i(vavdd_main) i(vavdd_x) i(vavdd_wrong) i(vavdd_right)
tran 1n 5u

* ----------------------------------------------------------------------------
* Delay and edges at the corner's supplies
* ----------------------------------------------------------------------------

let half_a = dvdd / 2
let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
meas tran a_rise  when v(A)=$&half_a rise=1
meas tran a_fall  when v(A)=$&half_a fall=1
meas tran y_rise  when v(Y)=$&half rise=1
meas tran yb_fall when v(YB)=$&half fall=1
meas tran y_fall  when v(Y)=$&half fall=1
meas tran yb_rise when v(YB)=$&half rise=1
let delay_y_rise  = 1e9 * (y_rise - a_rise)
let delay_yb_fall = 1e9 * (yb_fall - a_rise)
let delay_y_fall  = 1e9 * (y_fall - a_fall)
let delay_yb_rise = 1e9 * (yb_rise - a_fall)
echo "delay_ns = $&delay_y_rise  (A rise to Y rise)"
echo "delay_ns = $&delay_yb_fall  (A rise to YB fall)"
echo "delay_ns = $&delay_y_fall  (A fall to Y fall)"
echo "delay_ns = $&delay_yb_rise  (A fall to YB rise)"

meas tran y_rise_lo   when v(Y)=$&low   rise=1
meas tran y_rise_hi   when v(Y)=$&high  rise=1
meas tran y_fall_hi   when v(Y)=$&high  fall=1
meas tran y_fall_lo   when v(Y)=$&low   fall=1
meas tran yb_rise_lo  when v(YB)=$&low  rise=1
meas tran yb_rise_hi  when v(YB)=$&high rise=1
meas tran yb_fall_hi  when v(YB)=$&high fall=1
meas tran yb_fall_lo  when v(YB)=$&low  fall=1
let edge_y_rise  = 1e9 * (y_rise_hi - y_rise_lo)
let edge_y_fall  = 1e9 * (y_fall_lo - y_fall_hi)
let edge_yb_rise = 1e9 * (yb_rise_hi - yb_rise_lo)
let edge_yb_fall = 1e9 * (yb_fall_lo - yb_fall_hi)
echo "edge_ns = $&edge_y_rise  (Y rise, 10 to 90 %)"
echo "edge_ns = $&edge_y_fall  (Y fall)"
echo "edge_ns = $&edge_yb_rise  (YB rise)"
echo "edge_ns = $&edge_yb_fall  (YB fall)"

* ----------------------------------------------------------------------------
* Idle current from AVDD in each state
* ----------------------------------------------------------------------------

meas tran idle_high avg i(vavdd_main) from=2.5u to=2.95u
meas tran idle_low  avg i(vavdd_main) from=4.5u to=4.95u
let idle_high_na = 1e9 * idle_high
let idle_low_na  = 1e9 * idle_low
echo "idle_na = $&idle_high_na  (A high)"
echo "idle_na = $&idle_low_na  (A low)"

* ----------------------------------------------------------------------------
* DVDD 1.08 V against AVDD 3.6 V
* ----------------------------------------------------------------------------

meas tran ax_rise  when v(A_X)=0.54 rise=1
meas tran ax_fall  when v(A_X)=0.54 fall=1
meas tran yx_rise  when v(Y_X)=1.8  rise=1
meas tran ybx_fall when v(YB_X)=1.8 fall=1
meas tran yx_fall  when v(Y_X)=1.8  fall=1
meas tran ybx_rise when v(YB_X)=1.8 rise=1
let cross_y_rise  = 1e9 * (yx_rise - ax_rise)
let cross_yb_fall = 1e9 * (ybx_fall - ax_rise)
let cross_y_fall  = 1e9 * (yx_fall - ax_fall)
let cross_yb_rise = 1e9 * (ybx_rise - ax_fall)
echo "cross_delay_ns = $&cross_y_rise  (A rise to Y rise)"
echo "cross_delay_ns = $&cross_yb_fall  (A rise to YB fall)"
echo "cross_delay_ns = $&cross_y_fall  (A fall to Y fall)"
echo "cross_delay_ns = $&cross_yb_rise  (A fall to YB rise)"
meas tran cross_high avg i(vavdd_x) from=2.5u to=2.95u
meas tran cross_low  avg i(vavdd_x) from=4.5u to=4.95u
let cross_high_na = -1e9 * cross_high
let cross_low_na  = -1e9 * cross_low
echo "cross_idle_na = $&cross_high_na  (A high)"
echo "cross_idle_na = $&cross_low_na  (A low)"

* ----------------------------------------------------------------------------
* Reset state with DVDD absent
* ----------------------------------------------------------------------------

* Y low and YB at AVDD is the state of A low. The time is taken from the start until Y
* stays under 10 % and YB over 90 % of AVDD.
meas tran wrong_y   find v(Y_WRONG)  at=4.9u
meas tran wrong_yb  find v(YB_WRONG) at=4.9u
meas tran right_y   find v(Y_RIGHT)  at=4.9u
meas tran right_yb  find v(YB_RIGHT) at=4.9u
meas tran wrong_settle when v(YB_WRONG)=$&high rise=last
meas tran wrong_current avg i(vavdd_wrong) from=4.5u to=4.95u
meas tran right_current avg i(vavdd_right) from=4.5u to=4.95u
let wrong_us = 1e6 * wrong_settle
let wrong_na = 1e9 * wrong_current
let right_na = 1e9 * right_current
echo "reset_y_v = $&wrong_y  (DVDD absent, started with A high's state)"
echo "reset_yb_v = $&wrong_yb  (DVDD absent, started with A high's state)"
echo "reset_y_v = $&right_y  (DVDD absent, started with A low's state)"
echo "reset_yb_v = $&right_yb  (DVDD absent, started with A low's state)"
echo "reset_us = $&wrong_us  (DVDD absent, from A high's state)"
echo "reset_idle_na = $&wrong_na  (DVDD absent, from A high's state)"
echo "reset_idle_na = $&right_na  (DVDD absent, from A low's state)"
rusage time
.endc
.end
