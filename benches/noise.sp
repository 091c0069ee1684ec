Fagra VREF noise
* =============================================================================
* noise.sp  VREF output noise, 0.1 to 10 Hz
* =============================================================================
.include $ROOT/cells/fagra_core.spice
.include $ROOT/cells/fagra_follower.spice

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
vdd   sup   0  dc {vdd} ac 1
rsup  sup   vdd  20
vss2  vss2  0  0
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core
cload vref  0  2p

* follower tail gate: the next stage on vbp, test mode off
xfol  vdd 0 vbp vdd 0 0 0  fagra_follower

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={vdd-0.5} v(loop)={vdd-0.5}

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Conduction at the op
* -----------------------------------------------------------------------------
op
let idd = -i(vdd)
print idd

let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include $ROOT/benches/lib/conducting.spi
set conducting_op = "$&conducting_ok"

* -----------------------------------------------------------------------------
* Noise
* -----------------------------------------------------------------------------
* Sparse solver, as by default: KLU gives wrong .noise results.
noise v(vref) vdd dec 20 0.1 10

* The kit's devices must make noise: flicker makes the density fall with
* frequency, and a silent model would give a zero or NaN total.
setplot noise1
let density = onoise_spectrum
let density_low  = density[0]
let density_high = density[length(density) - 1]
print density_low density_high
set density_low  = "$&density_low"
set density_high = "$&density_high"

setplot noise2
let noise_total = onoise_total
print noise_total

if $conducting_op gt 0
  if (noise_total gt 0) and ($density_low gt $density_high)
    let vref_noise_uvrms = noise_total * 1e6
    echo "vref_noise_uvrms = $&vref_noise_uvrms"
  else
    echo "no noise figure: total $&noise_total V, density $density_low to $density_high V/rtHz"
  end
end
.endc
.end
