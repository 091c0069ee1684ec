Fagra measure test: record's end against its operating point
* =============================================================================
* measure_op_match.sp  Known record ends for op_match.spi
* =============================================================================

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------
* VO and VREF rise through 100 us filters and end at 0.8 and 0.41 V; the
* dead VO falls back to 0.05 V after 1 ms.
vvo    step_vo    0  pwl(0 0  10u 0.8)
vvref  step_vref  0  pwl(0 0  10u 0.41)
vdead  step_dead  0  pwl(0 0  10u 0.8  1m 0.8  1.1m 0.05)
rvo    step_vo    vo    100k
cvo    vo         0     1n
rvref  step_vref  vref  100k
cvref  vref       0     1n
rdead  step_dead  dead  100k
cdead  dead       0     1n

.control
set num_threads=1
tran 10u 10m 0 10u

* -----------------------------------------------------------------------------
* Records on their operating point
* -----------------------------------------------------------------------------
* The fragment uses up its inputs, so every case sets all five.
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_equal ok=$&match_ok vo=$&match_vo_pct vref=$&match_vref_pct"

* 0.6 % off on VO, 0.7 % off on VREF
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.805
let match_vref_op   = 0.4071
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_within ok=$&match_ok vo=$&match_vo_pct vref=$&match_vref_pct"

* -----------------------------------------------------------------------------
* Records off their operating point
* -----------------------------------------------------------------------------
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.79
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_vo_below ok=$&match_ok vo=$&match_vo_pct"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.416
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_vref_above ok=$&match_ok vref=$&match_vref_pct"

* a record that started and fell back to a dead state
let match_vo_wave   = v(dead)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_dead_end ok=$&match_ok vo=$&match_vo_pct"

* VO and VREF swapped
let match_vo_wave   = v(vref)
let match_vref_wave = v(vo)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_swapped ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_zero_band ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_zero_op ok=$&match_ok"

let match_inf       = 1e300 * 1e300
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = match_inf - match_inf
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_nan_op ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vo_wave[length(match_vo_wave) - 1] = match_inf - match_inf
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_nan_end ok=$&match_ok"

* -----------------------------------------------------------------------------
* Missing or garbled inputs after a matching call
* -----------------------------------------------------------------------------
* Each case first matches, so anything the fragment leaves behind from that
* call would let the missing input pass.
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_no_vo_wave ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_no_vo_op ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = 0.8
let match_vref_op   = 0.41
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_no_band ok=$&match_ok"

* one point of VO, an op value with two points, a short VREF record
let match_vo_wave   = 0.8
let match_vref_wave = 0.41
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_one_point ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)
let match_vo_op     = v(vo)[0,1]
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_two_op_values ok=$&match_ok"

let match_vo_wave   = v(vo)
let match_vref_wave = v(vref)[0,100]
let match_vo_op     = 0.8
let match_vref_op   = 0.41
let match_band      = 0.01
.include $ROOT/benches/lib/op_match.spi
echo "measure: match_short_vref ok=$&match_ok"
.endc
.end
