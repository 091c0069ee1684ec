Fagra follower phase margin through the mux
* =============================================================================
* follower.sp  Follower return ratio into the 30 pF pad
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice
.include $ROOT/cells/fagra_tmux.spice

.csparam vdd_nominal = {vdd}

* -----------------------------------------------------------------------------
* Supply and selects
* -----------------------------------------------------------------------------
* The selects come from level shifters and the enable from the NOR in
* fagra_top, so each is driven through a resistance of that order.
vsup   sup    0     {vdd}
rsup   sup    vdd   20

ven    gen    0     0
vsvo   gvo    0     0
vsvob  gvob   0     {vdd}
vsvr   gvr    0     {vdd}
vsvrb  gvrb   0     0
vsout  gout   0     {vdd}
vsoutb gsoutb 0     0
vsgnd  ggnd   0     0
vsgndb ggndb  0     {vdd}

ren    gen    en_b     50k
rsvo   gvo    s_vo     10k
rsvob  gvob   s_vo_b   10k
rsvr   gvr    s_vr     10k
rsvrb  gvrb   s_vr_b   10k
rsout  gout   s_out    10k
rsoutb gsoutb s_out_b  10k
rsgnd  ggnd   s_gnd    10k
rsgndb ggndb  s_gnd_b  10k

* -----------------------------------------------------------------------------
* Circuit, wired as in fagra_top
* -----------------------------------------------------------------------------
xcore  vdd 0 0 vo vref vbp loop loop  fagra_core
xfol   vdd 0 vbp en_b fin inn fout  fagra_follower
xmux   vdd 0 vo vref fin fout pad s_vo s_vo_b s_vr s_vr_b s_out s_out_b s_gnd s_gnd_b  fagra_tmux
cref   vref  0  2p
cpad   pad   0  30p

* top-level wire loads
xwfi   fin   0  cparasitic c=10f
xwfo   fout  0  cparasitic c=10f
xwen   en_b  0  cparasitic c=3f
xwpa   pad   0  cparasitic c=20f

* Middlebrook probe between the output and the inverting input
vprobe fout  inn  dc 0 ac 1
iprobe 0     inn  dc 0 ac 0

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

* The mux's park reservoir and VREF limiter start near their own levels. The
* gmin of 1e-15 S that this operating point needs at typical, 2.5 V is in the
* project's simulator options.
.nodeset v(xmux.res)=0.8 v(xmux.vlim)=0.4 v(fin)=0.4

.control
set num_threads=1
let pm_worst = 1000
let failed   = 0
let index    = 0

* VREF first, then VO
foreach selection vref vo
  if index eq 1
    alter vsvo  dc = $&vdd_nominal
    alter vsvob dc = 0
    alter vsvr  dc = 0
    alter vsvrb dc = $&vdd_nominal
  end
  let index = index + 1

  * operating point and conduction check
  alter vprobe acmag=1
  alter iprobe acmag=0
  op
  let idd    = -i(vsup)
  let input  = v(fin)
  let offset = (v(fout) - v(fin)) * 1000
  let error  = (v(pad) - v($selection)) * 1000
  echo "follower $selection: supply current $&idd A, input $&input V, offset $&offset mV, pad error $&error mV"

  * The follower's tail draws current in the core's zero-current state too,
  * which the guard's VO - VREF test sees through.
  let conducting_idd  = idd
  let conducting_vo   = v(vo)
  let conducting_vref = v(vref)
  .include $ROOT/benches/lib/conducting.spi
  if conducting_ok eq 0
    let failed = 1
  else
    * return ratio, voltage then current injection
    ac dec 20 1 100meg
    let rr_tv = -v(fout)/v(inn)
    set rr_tvplot = $curplot

    alter vprobe acmag=0
    alter iprobe acmag=1
    ac dec 20 1 100meg
    let rr_ti = -i(vprobe)/(i(vprobe)+1)
    .include $ROOT/benches/lib/return_ratio.spi

    if rr_ok
      echo "follower $selection: loop gain $&rr_dc_db dB, unity gain at $&rr_ugf Hz, margin $&rr_pm deg"
      if rr_pm < pm_worst
        let pm_worst = rr_pm
      end
    else
      let failed = 1
    end
  end
end

if failed eq 0
  echo "phase_margin_deg = $&pm_worst"
end
.endc
.end
