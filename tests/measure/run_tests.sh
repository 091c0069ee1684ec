#!/usr/bin/env bash
# =============================================================================
# run_tests.sh  Known answers for the bench measurement fragments
# =============================================================================
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases_dir=$root/tests/cases
misses_file=$root/tests/measure/known_misses
build=${MEASURE_BUILD:-$root/build/measure}
export ROOT=$root

# -----------------------------------------------------------------------------
# Expected answers
# -----------------------------------------------------------------------------
# A tolerance ending in % is relative to the wanted value, any other is
# absolute. Loops close into 1 ohm and 1 Mohm, which loads each output.
expected=$(cat <<'EOF'
# case                 field    want           tol
# one pole: A0 = 1m * (100k || 1meg), UGF ~ gm / 2 pi C, PM = 90 + atan(fp / UGF)
rr_one                 ok       1              0
rr_one                 dc_db    39.1721        0.05
rr_one                 ugf      159145         2%
rr_one                 pm       90.630         1

# 1.59 kHz and 159 kHz poles, A0 = 100
rr_two                 ok       1              0
rr_two                 dc_db    39.9913        0.05
rr_two                 ugf      125056         2%
rr_two                 pm       52.598         1

# three poles at 1.59 kHz, A0 = 100, PM = 180 - 3 atan(sqrt(A0^(2/3) - 1))
rr_three               ok       1              0
rr_three               dc_db    39.9913        0.05
rr_three               ugf      7213.7         2%
rr_three               pm       -52.663        1

# A0 = 5u * 90.9k
rr_low                 ok       0              0
rr_low                 dc_db    -6.8485        0.05
rr_fast                ok       0              0

# -tau ln(band * final / step) after the edge
settle_rc_rise         ok       1              0
settle_rc_rise         time     460.517e-6     1%
settle_rc_fall         ok       1              0
settle_rc_fall         time     599.146e-6     1%
# back inside 1.01 V at 5.18 ms, first inside at 1.99 ms
settle_late_exit       ok       1              0
settle_late_exit       time     4.18e-3        0.1%
settle_never           ok       0              0
settle_ends_early      ok       0              0
settle_no_band         ok       0              0
settle_zero_final      ok       0              0
settle_one_point       ok       0              0
settle_no_wave         ok       0              0
settle_no_final        ok       0              0
settle_no_band_input   ok       0              0
settle_no_from         ok       0              0
settle_no_wave_after   ok       0              0

# tau 200 us and 50 us
pair_vo_slower         ok       1              0
pair_vo_slower         time     921.034e-6     1%
pair_vo_slower         vo       921.034e-6     1%
pair_vo_slower         vref     230.259e-6     1%
pair_vref_slower       ok       1              0
pair_vref_slower       time     921.034e-6     1%
pair_vref_slower       vo       230.259e-6     1%
pair_vref_slower       vref     921.034e-6     1%
pair_vref_never        ok       0              0
pair_vo_never          ok       0              0
pair_no_vref_wave      ok       0              0
pair_no_vref_final     ok       0              0
pair_no_vo_wave        ok       0              0
pair_no_from           ok       0              0

# 17 mV over 1.7 V about 0.4085 V
box_rise               ok       1              0
box_rise               spread   0.0244798      0.5%
box_fall               ok       1              0
box_fall               spread   0.0244798      0.5%
box_negative           ok       1              0
box_negative           spread   0.0244798      0.5%
box_no_span            ok       0              0
box_no_span_input      ok       0              0
box_one_point          ok       0              0
box_no_wave            ok       0              0

pad_low                ok       1              0
pad_low                error_mv 30             0.01
pad_high               ok       1              0
pad_high               error_mv 30             0.01
pad_equal              ok       1              0
pad_equal              error_mv 0              0.01
pad_no_sample          ok       0              0
pad_no_node            ok       0              0
pad_two_values         ok       0              0

# 2 / 2.5985 of the law's 3.11854e-3 and 2.70077
inv_weak               ok       1              0
inv_weak               ic       2.40027e-3     0.5%
inv_moderate           ok       1              0
inv_moderate           ic       2.07872        0.5%
inv_falling_gate       ok       0              0
inv_short              ok       0              0
inv_no_current         ok       0              0
inv_no_drain           ok       0              0

# tau 100 us into 1 mV: tau ln(1 / 1m) and tau ln(0.8 / 1m)
step_rc_rise           ok        1             0
step_rc_rise           overshoot 0             1e-5
step_rc_rise           time      690.776e-6    0.5%
step_rc_fall           ok        1             0
step_rc_fall           overshoot 0             1e-5
step_rc_fall           time      668.461e-6    0.5%
step_early_from        ok        1             0
step_early_from        time      1.190776e-3   0.5%
# zeta 0.5: exp(-pi zeta / sqrt(1 - zeta^2)), last 1 mV crossing of the ideal response
step_ring_rise         ok        1             0
step_ring_rise         overshoot 0.163034      1%
step_ring_rise         time      200.83e-6     1%
step_ring_fall         ok        1             0
step_ring_fall         overshoot 0.163034      1%
step_ring_fall         time      200.83e-6     1%
step_quiet_met         ok        1             0
step_quiet_met         time      690.776e-6    0.5%
step_quiet_missed      ok        0             0
step_swapped_rise      ok        0             0
step_swapped_fall      ok        0             0
step_not_settled       ok        0             0
step_wrong_final       ok        0             0
step_past_record       ok        0             0
step_reversed_window   ok        0             0
step_bad_sense         ok        0             0
step_zero_band         ok        0             0
step_one_point         ok        0             0
step_no_wave           ok        0             0
step_no_final          ok        0             0
step_no_rising         ok        0             0
step_no_from           ok        0             0
step_no_to             ok        0             0
step_no_band           ok        0             0
step_no_quiet          ok        0             0

worse_high_first       ok       1              0
worse_high_first       value    3              0
worse_high_second      ok       1              0
worse_high_second      value    3              0
worse_high_negative    ok       1              0
worse_high_negative    value    -1             0
worse_low_first        ok       1              0
worse_low_first        value    2              0
worse_low_second       ok       1              0
worse_low_second       value    2              0
worse_low_negative     ok       1              0
worse_low_negative     value    -4             0
worse_equal            ok       1              0
worse_equal            value    2.5            0
worse_bad_sense        ok       0              0
worse_two_values       ok       0              0
worse_not_a_number     ok       0              0
worse_no_first         ok       0              0
worse_no_second        ok       0              0
worse_no_sense         ok       0              0

# 3 mV one way and 5 mV the other about 0.4 V
exc_below_larger       ok        1             0
exc_below_larger       excursion 5e-3          1e-6
exc_above_larger       ok        1             0
exc_above_larger       excursion 5e-3          1e-6
exc_window             ok        1             0
exc_window             excursion 3e-3          1e-6
exc_offset_reference   ok        1             0
exc_offset_reference   excursion 6e-3          1e-6
exc_past_record        ok        0             0
exc_reversed_window    ok        0             0
exc_two_references     ok        0             0
exc_one_point          ok        0             0
exc_no_wave            ok        0             0
exc_no_reference       ok        0             0
exc_no_from            ok        0             0
exc_no_to              ok        0             0

record_full            ok       1              0
record_full            end      4e-3           1e-12
record_past_end        ok       1              0
record_rounding        ok       1              0
record_short           ok       0              0
record_just_short      ok       0              0
record_two_ends        ok       0              0
record_no_end          ok       0              0
record_no_transient    ok       0              0

# 1.6 to 3.3 nA, VO - VREF from 0.384 down to 0.367 V; 0.45 and 0.6 V VO at the ends
cond_sweep             ok       1              0
cond_sweep             idd_low  1.6e-9         0.5%
cond_sweep             gap_low  0.367          1e-6
cond_sweep_gap_first   ok       0              0
cond_sweep_gap_first   gap_low  0.034          1e-6
cond_sweep_gap_last    ok       0              0
cond_sweep_gap_last    gap_low  0.167          1e-6
cond_sweep_idd_first   ok       0              0
cond_sweep_idd_first   idd_low  0.5e-9         0.5%
cond_sweep_idd_last    ok       0              0
cond_sweep_idd_last    idd_low  0.5e-9         0.5%
cond_sweep_nan_idd     ok       0              0
cond_sweep_nan_vo      ok       0              0
cond_sweep_one_vref    ok       0              0
cond_sweep_short_vref  ok       0              0
cond_op                ok       1              0
cond_op                idd_low  4.1e-9         0.5%
cond_op                gap_low  0.39           1e-6
cond_op_dead_kick      ok       0              0
cond_op_dead_kick      gap_low  0.02           1e-6
cond_op_stuck_low      ok       0              0
cond_op_low_current    ok       0              0
cond_op_low_current    idd_low  28e-12         0.5%
cond_op_above_floor    ok       1              0
cond_op_below_floor    ok       0              0
cond_op_above_gap      ok       1              0
cond_op_above_gap      gap_low  0.305          1e-6
cond_op_below_gap      ok       0              0
cond_op_swapped        ok       0              0
cond_op_negative       ok       0              0
cond_op_nan_idd        ok       0              0
cond_op_nan_vref       ok       0              0
cond_no_idd            ok       0              0
cond_no_vo             ok       0              0
cond_no_vref           ok       0              0
cond_no_inputs         ok       0              0
cond_garbled_vo        ok       0              0

# end against the op in % of the op: 0.005 / 0.805, 0.0029 / 0.4071, 0.01 / 0.79,
# 0.006 / 0.416, 0.75 / 0.8
match_equal            ok       1              0
match_equal            vo       0              0.01
match_equal            vref     0              0.01
match_within           ok       1              0
match_within           vo       0.621118       0.5%
match_within           vref     0.712356       0.5%
match_vo_below         ok       0              0
match_vo_below         vo       1.265823       0.5%
match_vref_above       ok       0              0
match_vref_above       vref     1.442308       0.5%
match_dead_end         ok       0              0
match_dead_end         vo       93.75          0.5%
match_swapped          ok       0              0
match_zero_band        ok       0              0
match_zero_op          ok       0              0
match_nan_op           ok       0              0
match_nan_end          ok       0              0
match_no_vo_wave       ok       0              0
match_no_vo_op         ok       0              0
match_no_band          ok       0              0
match_one_point        ok       0              0
match_two_op_values    ok       0              0
match_short_vref       ok       0              0
EOF
)

declare -A want tol fields known
cases=()
while read -r name field value limit; do
    [ -z "$name" ] && continue
    [[ $name == \#* ]] && continue
    if [ -z "${fields[$name]+set}" ]; then
        cases+=("$name")
        fields[$name]=""
    fi
    fields[$name]+=" $field"
    want[$name.$field]=$value
    tol[$name.$field]=$limit
done <<< "$expected"

if [ -f "$misses_file" ]; then
    while read -r name reason; do
        [ -z "$name" ] && continue
        [[ $name == \#* ]] && continue
        known[$name]=$reason
    done < "$misses_file"
fi

passed=0
failed=0
missed=0

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
if ! command -v ngspice > /dev/null; then
    echo "FAIL measure: ngspice not on PATH"
    echo "measure: 0 passed, ${#cases[@]} failed"
    exit 1
fi
mkdir -p "$build"

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
declare -A got source
shopt -s nullglob
decks=("$cases_dir"/measure_*.sp)
if [ "${#decks[@]}" -eq 0 ]; then
    echo "FAIL measure: no decks in $cases_dir"
    failed=$((failed + 1))
fi

for deck in "${decks[@]}"; do
    name=$(basename "$deck" .sp)
    log=$build/$name.log
    echo "== $name"

    # Run from the build directory so nothing lands in the source tree
    (cd "$build" && timeout 600 ngspice -b "$deck") > "$log" 2>&1
    status=$?
    if [ "$status" -ne 0 ]; then
        echo "FAIL $name: ngspice exit status $status, see $log"
        failed=$((failed + 1))
    fi

    count=0
    while read -r tag case_name rest; do
        count=$((count + 1))
        if [ -n "${source[$case_name]+set}" ]; then
            echo "FAIL $case_name: reported twice, by ${source[$case_name]} and $name"
            failed=$((failed + 1))
            continue
        fi
        source[$case_name]=$name
        for pair in $rest; do
            got[$case_name.${pair%%=*}]=${pair#*=}
        done
    done < <(grep '^measure: ' "$log")

    if [ "$count" -eq 0 ]; then
        echo "FAIL $name: no measure lines, see $log"
        failed=$((failed + 1))
    fi
done

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
number='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'

within() {
    awk -v got="$1" -v want="$2" -v tol="$3" 'BEGIN {
        limit = tol
        if (tol ~ /%$/) {
            sub(/%$/, "", limit)
            limit = limit / 100 * (want < 0 ? -want : want)
        }
        diff = got - want
        if (diff < 0) diff = -diff
        exit !(diff <= limit)
    }'
}

for case_name in "${cases[@]}"; do
    problems=""
    values=""
    if [ -z "${source[$case_name]+set}" ]; then
        problems=" no measure line"
    else
        for field in ${fields[$case_name]}; do
            key=$case_name.$field
            value=${got[$key]-}
            values+=" $field=$value"
            if ! [[ $value =~ $number ]]; then
                problems+=" $field unparsed '$value';"
            elif ! within "$value" "${want[$key]}" "${tol[$key]}"; then
                problems+=" $field=$value want ${want[$key]} tol ${tol[$key]};"
            fi
        done
    fi

    if [ -z "$problems" ]; then
        if [ -n "${known[$case_name]+set}" ]; then
            echo "PASS $case_name:$values (listed in known_misses, now passes)"
        else
            echo "PASS $case_name:$values"
        fi
        passed=$((passed + 1))
    elif [ -n "${known[$case_name]+set}" ]; then
        echo "MISS (known) $case_name:$problems ${known[$case_name]}"
        missed=$((missed + 1))
    else
        echo "FAIL $case_name:$problems"
        failed=$((failed + 1))
    fi
done

# Lines with no expected answer cannot be checked
for case_name in "${!source[@]}"; do
    if [ -z "${fields[$case_name]+set}" ]; then
        echo "FAIL $case_name: no expected answer for the line from ${source[$case_name]}"
        failed=$((failed + 1))
    fi
done

# A listed miss with no case behind it is stale
for case_name in "${!known[@]}"; do
    if [ -z "${fields[$case_name]+set}" ]; then
        echo "FAIL $case_name: in known_misses but not a case"
        failed=$((failed + 1))
    fi
done

echo "measure: $missed known misses"
echo "measure: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
