.subckt bench_dldo_unit rail vldo neff vss k=0
* unit k conducts once the clocked control word passes k + 0.5
bg gs vss V = v(vldo) * 0.5 * (1 + tanh(3 * ({k} + 0.5 - v(neff))))
rg gs g 1k
xp rail g vldo vldo sg13_lv_pmos w=20u l=0.13u ng=4 ad=1.7e-12 as=1.7e-12 pd=11.4u ps=11.4u
.ends bench_dldo_unit

.subckt bench_dldo rail clk tick trig vldo vbench vss gi=30 kp=10 emax=0.1 n0=3.1
* update window after each rising edge of the ideal clock copy
* Taken from the loaded clk net, the window stretched with its slower edge and
* raised the loop gain by 1.4 times.
rwin tick tickd 1k
cwin tickd vss 1p
bwin win vss V = (v(tick) > 0.6 && v(tickd) < 0.6) ? 1 : 0

* sampled error and integrator, in units
* n0 starts the rail at 1.001 V with the 5 mA base load. The clipped error
* slows the response to large steps, so 10 mA gives about 53 mV and 60 mA
* about 345 mV at tt.
bes vss es I = v(win) * (1.0 - v(rail) - v(es)) * 10
ces es vss 1n
bint vss ni I = v(win) * {gi} * min(1.0 - v(rail), {emax})
cni ni vss 1n
bn neff vss V = v(ni) + {kp} * v(es)
.ic v(ni)={n0} v(es)=0

* 25 mV out-of-regulation flag, registered on rising edges
bflag fd vss V = v(vbench) * 0.5 * (1 + tanh(400 * (0.975 - v(rail))))
xflag trig_q trig_qn clk fd vbench vbench vss sg13g2_dfrbp_1
xtrig trig trig_q vbench vss sg13g2_buf_1

* pass array
xu0 rail vldo neff vss bench_dldo_unit k=0
xu1 rail vldo neff vss bench_dldo_unit k=1
xu2 rail vldo neff vss bench_dldo_unit k=2
xu3 rail vldo neff vss bench_dldo_unit k=3
xu4 rail vldo neff vss bench_dldo_unit k=4
xu5 rail vldo neff vss bench_dldo_unit k=5
xu6 rail vldo neff vss bench_dldo_unit k=6
xu7 rail vldo neff vss bench_dldo_unit k=7
xu8 rail vldo neff vss bench_dldo_unit k=8
xu9 rail vldo neff vss bench_dldo_unit k=9
xu10 rail vldo neff vss bench_dldo_unit k=10
xu11 rail vldo neff vss bench_dldo_unit k=11
xu12 rail vldo neff vss bench_dldo_unit k=12
xu13 rail vldo neff vss bench_dldo_unit k=13
xu14 rail vldo neff vss bench_dldo_unit k=14
xu15 rail vldo neff vss bench_dldo_unit k=15
xu16 rail vldo neff vss bench_dldo_unit k=16
xu17 rail vldo neff vss bench_dldo_unit k=17
xu18 rail vldo neff vss bench_dldo_unit k=18
xu19 rail vldo neff vss bench_dldo_unit k=19
xu20 rail vldo neff vss bench_dldo_unit k=20
xu21 rail vldo neff vss bench_dldo_unit k=21
xu22 rail vldo neff vss bench_dldo_unit k=22
xu23 rail vldo neff vss bench_dldo_unit k=23
xu24 rail vldo neff vss bench_dldo_unit k=24
xu25 rail vldo neff vss bench_dldo_unit k=25
xu26 rail vldo neff vss bench_dldo_unit k=26
xu27 rail vldo neff vss bench_dldo_unit k=27
xu28 rail vldo neff vss bench_dldo_unit k=28
xu29 rail vldo neff vss bench_dldo_unit k=29
xu30 rail vldo neff vss bench_dldo_unit k=30
xu31 rail vldo neff vss bench_dldo_unit k=31
xu32 rail vldo neff vss bench_dldo_unit k=32
xu33 rail vldo neff vss bench_dldo_unit k=33
xu34 rail vldo neff vss bench_dldo_unit k=34
xu35 rail vldo neff vss bench_dldo_unit k=35
xu36 rail vldo neff vss bench_dldo_unit k=36
xu37 rail vldo neff vss bench_dldo_unit k=37
xu38 rail vldo neff vss bench_dldo_unit k=38
xu39 rail vldo neff vss bench_dldo_unit k=39
xu40 rail vldo neff vss bench_dldo_unit k=40
xu41 rail vldo neff vss bench_dldo_unit k=41
xu42 rail vldo neff vss bench_dldo_unit k=42
xu43 rail vldo neff vss bench_dldo_unit k=43
xu44 rail vldo neff vss bench_dldo_unit k=44
xu45 rail vldo neff vss bench_dldo_unit k=45
xu46 rail vldo neff vss bench_dldo_unit k=46
xu47 rail vldo neff vss bench_dldo_unit k=47
.ends bench_dldo
