.subckt bench_dldo_unit rail vldo neff vg vss k=0
* unit k conducts once the clocked control word passes k + 0.5
bg gs vss V = v(vldo) - (v(vldo) - v(vg)) * 0.5 * (1 + tanh(3 * (v(neff) - {k} - 0.5)))
rg gs g 1k
xp rail g vldo vldo sg13_lv_pmos w=40u l=0.13u ng=8 ad=3.4e-12 as=3.4e-12 pd=22.8u ps=22.8u $ 3.1 mA at ss_cold with 0.2 V across and the gate at 0 V: 1.5 times iu
.ends bench_dldo_unit

.subckt bench_dldo rail clk tick trig vldo vbench vss fall=0 iu=2m ki=11 kp=50 emax=0.18 g0=1u
* update window after each rising (fall=0) or falling (fall=1) edge of the
* ideal clock copy, and a transfer window after the other edge
* Taken from the loaded clk net, the window stretched with its slower edge and
* raised the loop gain by 1.4 times.
rwin tick tickd 1k
cwin tickd vss 1p
brise rise vss V = v(tick) > 0.5 * v(vbench) && v(tickd) < 0.5 * v(vbench)
bfall fallw vss V = v(tick) < 0.5 * v(vbench) && v(tickd) > 0.5 * v(vbench)
bwin win vss V = {fall} ? v(fallw) : v(rise)
bxfer xfer vss V = {fall} ? v(rise) : v(fallw)

* unit gate: a replica of a unit carries iu at the rail's drain voltage
* The gate is servoed, so each conducting unit carries iu at any process,
* temperature and droop, and the loop gain stays put. The clamp keeps the
* operating point's gate within 0 to vldo: without it, ss_cold found one at
* 116 V, and a tanh-bounded gate stalled Newton's method.
erep rd vss rail vss 1
vrep rdi rd 0
xrep rdi vgr vldo vldo sg13_lv_pmos w=40u l=0.13u ng=8 ad=3.4e-12 as=3.4e-12 pd=22.8u ps=22.8u $ same as a unit
bsv vss vgr I = i(vrep) - {iu}
csv vgr vss 1p
bcl vgr vss I = 0.1 * (max(v(vgr) - v(vldo), 0) - max(-v(vgr), 0))

* sampled error and accumulator, in units
* Each node settles within its window (0.1 ns time constant against 0.69 ns),
* so an update does not hang on where the time steps fall; integrating over
* the window moved the droops by 1 % with the corner's time steps.
* g0 holds the nodes at zero error in the operating point, so the rail
* starts at 1.000 V at every corner; it is 1e-7 of the windowed rate.
bes vss es I = (v(win) * 10 + {g0}) * (1.0 - v(rail) - v(es))
ces es vss 1n
bacc vss nacc I = (v(win) * 10 + {g0}) * (v(nheld) + {ki} * min(1.0 - v(rail), {emax}) - v(nacc))
cacc nacc vss 1n
bheld vss nheld I = (v(xfer) * 10 + {g0}) * (v(nacc) - v(nheld))
cheld nheld vss 1n
bn neff vss V = v(nacc) + {kp} * v(es)

* 25 mV out-of-regulation flag, registered on the update edge
bfl fl vss V = {fall} * v(vbench)
xclkf clkf clk fl vbench vss sg13g2_xor2_1
bflag fd vss V = v(vbench) * 0.5 * (1 + tanh(400 * (0.975 - v(rail))))
xflag trig_q trig_qn clkf fd vbench vbench vss sg13g2_dfrbp_1
xtrig trig trig_q vbench vss sg13g2_buf_1

* pass array
xu0 rail vldo neff vgr vss bench_dldo_unit k=0
xu1 rail vldo neff vgr vss bench_dldo_unit k=1
xu2 rail vldo neff vgr vss bench_dldo_unit k=2
xu3 rail vldo neff vgr vss bench_dldo_unit k=3
xu4 rail vldo neff vgr vss bench_dldo_unit k=4
xu5 rail vldo neff vgr vss bench_dldo_unit k=5
xu6 rail vldo neff vgr vss bench_dldo_unit k=6
xu7 rail vldo neff vgr vss bench_dldo_unit k=7
xu8 rail vldo neff vgr vss bench_dldo_unit k=8
xu9 rail vldo neff vgr vss bench_dldo_unit k=9
xu10 rail vldo neff vgr vss bench_dldo_unit k=10
xu11 rail vldo neff vgr vss bench_dldo_unit k=11
xu12 rail vldo neff vgr vss bench_dldo_unit k=12
xu13 rail vldo neff vgr vss bench_dldo_unit k=13
xu14 rail vldo neff vgr vss bench_dldo_unit k=14
xu15 rail vldo neff vgr vss bench_dldo_unit k=15
xu16 rail vldo neff vgr vss bench_dldo_unit k=16
xu17 rail vldo neff vgr vss bench_dldo_unit k=17
xu18 rail vldo neff vgr vss bench_dldo_unit k=18
xu19 rail vldo neff vgr vss bench_dldo_unit k=19
xu20 rail vldo neff vgr vss bench_dldo_unit k=20
xu21 rail vldo neff vgr vss bench_dldo_unit k=21
xu22 rail vldo neff vgr vss bench_dldo_unit k=22
xu23 rail vldo neff vgr vss bench_dldo_unit k=23
xu24 rail vldo neff vgr vss bench_dldo_unit k=24
xu25 rail vldo neff vgr vss bench_dldo_unit k=25
xu26 rail vldo neff vgr vss bench_dldo_unit k=26
xu27 rail vldo neff vgr vss bench_dldo_unit k=27
xu28 rail vldo neff vgr vss bench_dldo_unit k=28
xu29 rail vldo neff vgr vss bench_dldo_unit k=29
xu30 rail vldo neff vgr vss bench_dldo_unit k=30
xu31 rail vldo neff vgr vss bench_dldo_unit k=31
xu32 rail vldo neff vgr vss bench_dldo_unit k=32
xu33 rail vldo neff vgr vss bench_dldo_unit k=33
xu34 rail vldo neff vgr vss bench_dldo_unit k=34
xu35 rail vldo neff vgr vss bench_dldo_unit k=35
xu36 rail vldo neff vgr vss bench_dldo_unit k=36
xu37 rail vldo neff vgr vss bench_dldo_unit k=37
xu38 rail vldo neff vgr vss bench_dldo_unit k=38
xu39 rail vldo neff vgr vss bench_dldo_unit k=39
xu40 rail vldo neff vgr vss bench_dldo_unit k=40
xu41 rail vldo neff vgr vss bench_dldo_unit k=41
xu42 rail vldo neff vgr vss bench_dldo_unit k=42
xu43 rail vldo neff vgr vss bench_dldo_unit k=43
xu44 rail vldo neff vgr vss bench_dldo_unit k=44
xu45 rail vldo neff vgr vss bench_dldo_unit k=45
xu46 rail vldo neff vgr vss bench_dldo_unit k=46
xu47 rail vldo neff vgr vss bench_dldo_unit k=47
.ends bench_dldo
