* POCAL eff: rectifier efficiency from the beam model into a held store
* The beam is a 241 uA peak, 483.5 Hz sine current across its own 26.5 nF. The store is
* held at {vdd} through 1 ohm in parallel with 22 uF (off-chip parts). The macro's rectifier
* (nvc + adiode) and bmr (which biases the active diode) are transistors; bmr's other outputs
* (error amplifier, trim comparator, bleeder) belong to the regulator and are tied to VSS here,
* so they carry no current. Two beam cycles settle, ten are measured.
* p_beam: real power at the beam terminals, average of v(BP,BN) times the beam current.
* p_net: net power into the held store: rectifier output less what bmr and the active
*        diode draw from VSTORE, average of v(VSTORE) times the macro's net current.
.include $ROOT/spice/pocal.spice

.param fbeam=483.5
.param ibeam=241u
.param cbeam=26.5n

* beam model: current source across its capacitance; vsb senses the beam current into BP
ibeam bn bpi SIN(0 {ibeam} {fbeam})
vsb bpi bp 0
cbeam bp bn {cbeam}

* the macro: rectifier and reference (VSTORE pins joined at vm, sensed by vsm)
xrect bp bn vm 0 ibad rect
xbmr vm 0 0 ibad 0 0 0 bmr
vsm vm vst 0

* held store: 22 uF in parallel with 1 ohm to the rail source
cst vst 0 22u
rst vst vdds 1
vdds vdds 0 {vdd}

.ic v(vst)={vdd}
.save v(bp) v(bn) v(vst) i(vsb) i(vsm)

.control
set num_threads=1
tran 0.2u 24.82m 0 1u
let pin_uw = v(bp,bn)*i(vsb)*1e6
let pout_uw = v(vst)*i(vsm)*1e6
let tstart = 2/483.5
let tstop = 12/483.5
meas tran p_beam_uw avg pin_uw from=$&tstart to=$&tstop
meas tran p_net_uw avg pout_uw from=$&tstart to=$&tstop
let eff_pct = 100*p_net_uw/p_beam_uw
echo "eff_pct = $&eff_pct"
.endc
.end
