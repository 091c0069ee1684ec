Fagra measure test: return_ratio fragment
* =============================================================================
* measure_return_ratio.sp  Loop gain and margin of known loops
* =============================================================================

* -----------------------------------------------------------------------------
* Loops
* -----------------------------------------------------------------------------
* Each loop closes through a Middlebrook probe into 1 ohm and 1 Mohm, so
* both sides of the probe have finite impedance. The 1 Mohm also loads the
* output, which the expected values include.

* one pole, 100k and 1n behind 1 mS
g_one    0        out_one   0  inn_one    1m
r_one    out_one  0         100k
c_one    out_one  0         1n

* second pole of 1k and 1n behind an ideal buffer
g_two    0        n1_two    0  inn_two    1m
r1_two   n1_two   0         100k
c1_two   n1_two   0         1n
e_two    n2_two   0         n1_two  0     1
r2_two   n2_two   out_two   1k
c2_two   out_two  0         1n

* three equal poles at 1.59 kHz, past 180 degrees at unity gain
g_three  0        n1_three  0  inn_three  1m
r1_three n1_three 0         100k
c1_three n1_three 0         1n
e2_three n2_three 0         n1_three 0    1
r2_three n2_three n3_three  1k
c2_three n3_three 0         100n
e3_three n4_three 0         n3_three 0    1
r3_three n4_three out_three 1k
c3_three out_three 0        100n

* gain below unity at DC
g_low    0        out_low   0  inn_low    5u
r_low    out_low  0         100k
c_low    out_low  0         1n

* unity gain near 159 MHz, past the end of the sweep
g_fast   0        out_fast  0  inn_fast   1
r_fast   out_fast 0         100k
c_fast   out_fast 0         1n

* probes
vprobe_one   out_one   li_one   dc 0 ac 1
vprobe_two   out_two   li_two   dc 0 ac 1
vprobe_three out_three li_three dc 0 ac 1
vprobe_low   out_low   li_low   dc 0 ac 1
vprobe_fast  out_fast  li_fast  dc 0 ac 1
iprobe_one   0         li_one   dc 0 ac 0
iprobe_two   0         li_two   dc 0 ac 0
iprobe_three 0         li_three dc 0 ac 0
iprobe_low   0         li_low   dc 0 ac 0
iprobe_fast  0         li_fast  dc 0 ac 0
rin_one      li_one    inn_one    1
rin_two      li_two    inn_two    1
rin_three    li_three  inn_three  1
rin_low      li_low    inn_low    1
rin_fast     li_fast   inn_fast   1
rg_one       inn_one   0          1meg
rg_two       inn_two   0          1meg
rg_three     inn_three 0          1meg
rg_low       inn_low   0          1meg
rg_fast      inn_fast  0          1meg

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Voltage and current injection
* -----------------------------------------------------------------------------
* The loops share no node, so all probes inject in the same run.
ac dec 50 1 100meg
set tvplot = $curplot

foreach loop one two three low fast
  alter vprobe_$loop acmag=0
  alter iprobe_$loop acmag=1
end
ac dec 50 1 100meg
set tiplot = $curplot

* -----------------------------------------------------------------------------
* Return ratio of each loop
* -----------------------------------------------------------------------------
foreach loop one two three low fast
  setplot $tvplot
  let rr_tv = -v(out_$loop)/v(li_$loop)
  set rr_tvplot = $tvplot

  setplot $tiplot
  let rr_ti = -i(vprobe_$loop)/(i(vprobe_$loop)+1)
  .include $ROOT/benches/lib/return_ratio.spi
  echo "measure: rr_$loop ok=$&rr_ok dc_db=$&rr_dc_db ugf=$&rr_ugf pm=$&rr_pm"
end
.endc
.end
