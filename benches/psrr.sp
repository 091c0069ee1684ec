Fagra supply rejection
* =============================================================================
* psrr.sp  VREF supply rejection at 100 Hz and 10 kHz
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
* Rejection
* -----------------------------------------------------------------------------
ac dec 10 1 1meg

* record for the datasheet's curves
set wr_singlescale
set wr_vecnames
wrdata psrr.txt vdb(vref)

* A failed meas keeps the value set before it, so a positive gain means no figure.
let gain_100hz = 1
let gain_10khz = 1
meas ac gain_100hz find vdb(vref) at=100
meas ac gain_10khz find vdb(vref) at=10k

if $conducting_op gt 0
  if (gain_100hz lt 0) and (gain_10khz lt 0)
    let psrr_100hz_db = -gain_100hz
    let psrr_10khz_db = -gain_10khz
    echo "psrr_100hz_db = $&psrr_100hz_db"
    echo "psrr_10khz_db = $&psrr_10khz_db"
  else
    echo "no rejection figure: VREF gain from the supply not measured or above 0 dB"
  end
end
.endc
.end
