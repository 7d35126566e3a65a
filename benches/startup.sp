POCAL startup: VSTORE ramps from 0 to vdd in 100 us, first with no load, then with 5 mA
* The whole macro with its trim logic (d_cosim). The logic simulation cannot be restarted
* within one ngspice run, so both power-ups are in one transient:
*   0-100 us     the rail ramps to vdd, no load; RST_N low until 110 us (10 us after the ramp,
*                a datasheet requirement), so the code is 10000 and reaches the ladder's tree
*                through the ladder's own VSTORE-supplied buffers
*   400-410 us   the rail falls to 0, RST_N goes low, and the 5 mA load (120 ohm, a radio is
*                resistor-like) is switched on: VOUT discharges through it (tau 120 us)
*   1000-1100 us the rail ramps to vdd again with the 5 mA load; RST_N released at 1110 us
* TRIM_EN and TRIM_CLK stay low. The deck writes the VOUT waveform and prints "case" lines,
* which benches/figures.py reduces to the figures, worst of the two power-ups: overshoot_mv
* (VOUT above its settled value), settle_us (from the end of the ramp until VOUT stays within
* 10 mV of its settled value), ibias_ua (current of the reference's diode at the end of each
* ramp, from the transient).

.include $ROOT/spice/pocal.spice

* store supply ramps through 0.1 ohm into the 22 uF off-chip store
vsup vsrc 0 pwl(0 0 100u {vdd} 400u {vdd} 410u 0 1000u 0 1100u {vdd} 1400u {vdd})
rsup vsrc VSTORE 0.1
cstore VSTORE 0 22u
* reset from the chip, with 5 ns edges, through 1 kohm
vrst rsts 0 pwl(0 0 110u 0 110.005u {vdd} 400u {vdd} 400.005u 0 1110u 0 1110.005u {vdd})
rrst rsts RST_N 1k
vref vrefs 0 {vref}
rvref vrefs VREF 1k
vtrim vtrims 0 0.6
rvtrim vtrims VTRIM 100
rten TRIM_EN 0 1k
rclk TRIM_CLK 0 1k
* the beam at rest across its terminals
cbeam BP BN 26.5n

xdut BP BN VSTORE 0 VOUT VREF VTRIM TRIM_EN TRIM_CLK RST_N TRIM_DONE TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 pocal

* output: 1 uF with 50 mohm ESR off-chip; the 5 mA load joins through a bench relay at 400 us
cout VOUT vesr 1u
resr vesr 0 0.05
vld ldc 0 pwl(0 0 400u 0 400.1u 1)
sload VOUT lr ldc 0 loadrelay
.model loadrelay sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)
rload lr 0 120

.control
set num_threads=1
save v(VOUT) v(VSTORE) @m.xdut.xreg.xbmr.xmn1.msky130_fd_pr__nfet_01v8[id]
tran 50n 1400u 0 0.5u
wrdata vout_startup v(VOUT)
echo "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=400e-6"
echo "case wave 0 wave=vout_startup load=5mA start=1000e-6 ramp_end=1100e-6 stop=1400e-6"
meas tran ib1 find @m.xdut.xreg.xbmr.xmn1.msky130_fd_pr__nfet_01v8[id] at=100u
meas tran ib2 find @m.xdut.xreg.xbmr.xmn1.msky130_fd_pr__nfet_01v8[id] at=1100u
echo "case ibias $&ib1 load=none"
echo "case ibias $&ib2 load=5mA"
.endc
.end
