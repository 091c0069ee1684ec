Fagra follower phase margin through the mux
* =============================================================================
* follower.sp  Follower return ratio into the 30 pF pad
* =============================================================================
.include $ROOT/cells/fagra_core.spice

* -----------------------------------------------------------------------------
* Circuit, wired as in fagra_top
* -----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vss2   vss2  0  0
xcore  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cref   vref  0  2p

* follower on, VREF selected first, pad gate closed
ven    en_b   0  0
vsvo   s_vo   0  0
vsvob  s_vo_b 0  {vdd}
vsvr   s_vr   0  {vdd}
vsvrb  s_vr_b 0  0
vsout  s_out  0  {vdd}
vsoutb s_out_b 0 0
vsgnd  s_gnd  0  0
vsgndb s_gnd_b 0 {vdd}

xfol   vdd 0 vbp en_b fin inn fout  fagra_follower
xmux   vdd 0 vo vref fin fout pad s_vo s_vo_b s_vr s_vr_b s_out s_out_b s_gnd s_gnd_b  fagra_tmux
cpad   pad   0  30p

* Middlebrook probe between the output and the inverting input
vprobe fout  inn  dc 0 ac 1
iprobe 0     inn  dc 0 ac 0

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1
let pm_worst = 1000

foreach selection vref vo
  if $selection eq vo
    alter vsvo   dc = $&v(vdd)
    alter vsvob  dc = 0
    alter vsvr   dc = 0
    alter vsvrb  dc = $&v(vdd)
  end
  alter vprobe acmag=1
  alter iprobe acmag=0
  op
  let idd = -i(vdd)
  if idd < 0.4e-9
    echo "loop not conducting: supply current $&idd A"
    let pm_worst = -1000
  end

  ac dec 20 1 100meg
  let tv = -v(fout)/v(inn)
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 100meg
  let ti = -i(vprobe)/(i(vprobe)+1)
  .include $ROOT/benches/lib/return_ratio.spi
  if rr_ok
    echo "follower $selection: loop gain $&rr_dc_db dB, unity gain at $&rr_ugf Hz, margin $&rr_pm deg"
    let pm_worst = min(pm_worst, rr_pm)
  else
    let pm_worst = -1000
  end
end

if pm_worst > -1000
  echo "phase_margin_deg = $&pm_worst"
end
.endc
.end
