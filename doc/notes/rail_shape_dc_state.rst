Rail shape bench: DC state of the whole circuit
===============================================

The rail_shape bench, 300 mV, 5 ns after a rising edge, co-simulated controller
(``logic_gates`` = 0), failed its operating point at tt on the tree before the ``conv`` port of
capture_timing (af41668): dynamic gmin, true gmin and source stepping failed and the transient
start stopped with "Transient op failed, timestep too small" (38 s of CPU). On the tree with the
``conv`` port (8062e81) the same case converges by dynamic gmin stepping and runs through. At
ss_cold it fails on both trees (32 s of CPU).

Causes:

=============================================== ================================================
Cause                                           State
=============================================== ================================================
capture_timing's delay line, ten delay cells    not fixed: capture_timing is changing for the
and about forty inverting stages in series      ``conv`` gating, and the line is its timing
the comparator's set-reset latch keeps its      not fixed: a reset while ``sar`` and
state at DC                                     ``cmp_clk`` are low, a drawn change, helps only
                                                with the line changed
the bench's ``trig`` flip-flop has no reset     not needed once the two above are dealt with;
                                                not in the bench
``buf_in`` has no DC path at ss_cold            not needed either; a reset device on it does
                                                harm
=============================================== ================================================

``pivots`` = 1 is gone from the bench: on the present tree the tt operating point converges by
dynamic gmin stepping with both controller views without it ("Rail shapes", Results).

Runs
----

Operating point alone: copies of the signoff run folders (extracted sample_hold and comparator,
the other blocks from their schematics) with the transient cut to 2 ps, 25 to 40 s of CPU when
it fails and 27 s to 2 min when it converges. The ff_hot deck is the ss_cold run folder with the
ff_hot models, temperature and supply; the old tt deck is that of af41668. ``rshunt`` is 1e13
unless stated.

==================================== ==============================================
Deck                                 Operating point
==================================== ==============================================
tt, ``logic_gates`` 0                dynamic gmin stepping
tt, ``logic_gates`` 1, no ``pivots`` dynamic gmin stepping
ss_cold                              fails
ff_hot                               dynamic gmin stepping
old tt, ``logic_gates`` 0            fails
tt, ``logic_gates`` 0, ``rshunt``    source stepping
1e10
ss_cold, ``rshunt`` 1e9 / 1e10       dynamic gmin / source stepping
==================================== ==============================================

With ``set ngdebug`` the first Newton step gives NaN (first named node ``vref``), and dynamic
gmin stepping stalls where its steps shrink to nothing: at 2.17e-6 S at ss_cold, 5.41e-8 S on
the tt deck with one instance line moved (below), 1.4e-12 S on the tt deck with the trig
flip-flop reset and the set-reset latch pinned. True gmin stepping fails at 1e-2 and source
stepping at 0.75 % (ss_cold) or 0.14 % (tt) of the supplies.

The outcome follows the order of the netlist: the tt co-simulated deck with the bench's trig
flip-flop line moved above ``vdd_h``, the same circuit, fails. A change far from any node in
question turns a corner either way, so a trial that converges once proves little, and each
candidate below was run on up to seven decks: tt with each view, ss_cold, ff_hot, the old tt
deck, and the tt and ss_cold decks with the moved line.

Where the path folds
--------------------

Converged points on both sides of a stall, with ``rshunt`` near 1/gmin there, show which nodes
turn. On the tt deck with the moved line (stall 5.41e-8 S, ``rshunt`` 1.84e7 against 1.5e7) the
comparator's set-reset latch flips (``out_int`` 0 against 1.199 V) and with it ``out`` and the
capture_timing gates behind it. On the tt deck with that latch pinned (stall 1.4e-12 S,
``rshunt`` 6e11 against 3e11) ``buf_in``, ``ain``, the DAC bottom plates and the mux bootstrap
of side a move most (``buf_in`` 0.929 against 0.911 V).

Nodes held by leakage alone move with ``rshunt`` (1e13 against 1e10 at tt, 1e9 against 1e10 at
ss_cold, rail at 1.0 V):

========================================== ============= ============= ==============================
Node                                       tt            ss_cold       Why
========================================== ============= ============= ==============================
``buf_in``, ``ain``, DAC bottom plates     0.987/0.764   0.388/0.479   the selected mux switch is
                                                                       off: its gate is an uncharged
                                                                       bootstrap
``mtop_a``/``mgate_a`` (mux, side a)       1.175/1.003   0.785/0.831   bootstrap charged only in the
                                                                       off phase
``top``/``gate`` of both sampling switches 1.145/1.083   0.829/0.876   as above; the hold nodes are
                                                                       held by the PMOS switches
buffer ``tail``                            0.652/0.457   0.081/0.151   follows ``buf_in``
stack nodes of off gates                   up to 0.09    up to 0.03    leakage of off series devices
========================================== ============= ============= ==============================

Two bistables have no state at DC: the comparator's set-reset latch (both latch nodes high in
reset, ``set`` and ``clear`` low, the nor pair keeps what it holds) and the bench's ``trig``
flip-flop (``RESET_B`` on the bench supply, ``clk`` low, so its slave latch holds). The
controller is defined in both views: the kit-cell flip-flops are in reset (``rst_n`` low at DC),
and the co-simulated outputs are 0 with ``sample`` inverted to high, which holds the DAC's top
plates on ``vref``. capture_timing's registers are reset by ``cap_en`` and ``sar`` low, the
comparator's latch nodes by ``cmp_clk`` low.

Trials
------

Each set on the seven decks. "trig reset": the bench's flip-flop with ``RESET_B`` on ``rst_n``.
"latch": a series pair of 2/0.13 um PMOS from ``vdd`` to the set-reset latch's ``out_b``, gated
by ``cmp_clk`` and ``sar_p``, as the drawn reset would be. "buf_in": a 1/0.13 um PMOS from
``rail`` to ``buf_in`` gated by ``rst_n``. "latch as nor2 and NMOS": a 0.5/0.13 um NMOS from
``out_int`` to ``vss`` gated by an ``sg13g2_nor2_1`` of ``sar_p`` and ``cmp_clk``. "no line":
capture_timing's ten delay cells removed and their three taps tied low through 1 kohm, which is
not a circuit but locates the cause; "line cut in three": an ``sg13g2_and2_1`` on ``active``
before cells 4, 7 and 10, so that each segment is held low at DC.

========================================== ====== ====== ======= ====== ====== ====== ======
Set                                        tt, 0  tt, 1  ss_cold ff_hot old tt tt, mv ss, mv
========================================== ====== ====== ======= ====== ====== ====== ======
none                                       dgmin  dgmin  fails   dgmin  fails  fails  fails
trig reset                                 fails  dgmin  fails   source
trig reset, ``out_int`` 10 kohm to vss     fails  fails  dgmin   dgmin
trig reset, latch, buf_in                  fails         fails
latch                                      fails  dgmin  fails   dgmin  fails  fails  fails
latch, line cut in three by ``active``     fails  dgmin  fails   source fails  fails  dgmin
latch, line of ``sg13g2_buf_1``            fails  dgmin  fails   source fails  fails  dgmin
no line                                    dgmin  fails  dgmin   dgmin  dgmin  dgmin  dgmin
no line, trig reset                        dgmin  dgmin  dgmin   dgmin  fails  fails  dgmin
no line, latch                             dgmin  dgmin  dgmin   dgmin  dgmin  dgmin  dgmin
no line, latch as nor2 and NMOS            dgmin  dgmin  dgmin   dgmin  dgmin  fails  dgmin
latch, each tap one ``sg13g2_buf_1`` from  dgmin  dgmin  dgmin   dgmin  fails  dgmin  dgmin
``clk``
no line, trig reset, latch                 dgmin  dgmin  dgmin   dgmin  dgmin  fails  dgmin
no line, buf_in                            fails
no line, trig reset, latch, buf_in         fails  dgmin  dgmin   dgmin  fails  fails  dgmin
========================================== ====== ====== ======= ====== ====== ====== ======

dgmin: dynamic gmin stepping; source: source stepping; mv: the deck with the moved line. Blank:
not run.

Also run at ss_cold and failing: ``buf_in`` 1 Mohm to 1.0 V; that and both switch gates and
``mgate_a`` 1 Mohm to 2.1 V; ``out_int`` 10 kohm to vss or to vdd alone; the DAC, the buffer,
sample_hold, the bias or the comparator replaced by 1 kohm ties at its outputs; capture_timing's
registers, its track drivers, its comparator-clock gates, or its clock inverters, pass gate,
windows and mode gates replaced likewise; the delay cells replaced by ``sg13g2_buf_1``; the
line's input tied low instead of ``clk``; the line cut in three without the latch reset
(tt kit cells dynamic gmin stepping, ff_hot source stepping, the rest fail); ``gmin`` 2.2e-6 and
2.5e-6. capture_timing replaced as a whole converges. Without the line, the ``buf_in`` device
added to trig reset and latch turns the tt co-simulated deck from converging to failing.

Reading
-------

The line by itself, driven from a pulse through an ``sg13g2_buf_4`` with its loads and ideal
supplies, has no operating point at ss, -40 C, because ``clk`` and a deep tap meet in one
window gate ("Capture timing: delay taps in place of the delay line"); parallel taps there
gave the ss_cold rail-shape deck its operating point but were not kept. In that deck alone,
an ``sg13g2_and2_1`` of the window gate's early input (``clk``, tap 1) with ``active``, low at
DC, makes it converge. On the rail-shape deck of 662477d (operating point alone, extracted sample_hold and comparator, copies of
the run folders) the same two ``and2`` gates leave ss_cold and tt co-simulated failing, with
or without the latch reset above; tt with kit cells and ff_hot converge with either, as
without them.

Two causes together decide the outcome: the depth of capture_timing's delay line and the
comparator's set-reset latch. With the line gone and the latch reset, every deck converges by
dynamic gmin stepping; with either alone, most fail. The line has a defined DC state (``clk``
low, every tap low): what matters is its depth, about forty inverting stages in series. A line
of twenty (``sg13g2_buf_1``) or segments of twelve held low at DC fail like the present one,
while one cell from ``clk`` to each tap converges on six of the seven decks. Why gmin stepping
fails on a deep chain is not traced. The line is capture_timing's timing and capture_timing is
changing for the ``conv`` gating, so it is not changed here, and the latch reset is not drawn
either: with the present line it makes the tt co-simulated case fail, which now converges.
The trig reset is not needed once the line and the latch are dealt with, and the ``buf_in``
device does harm; ``buf_in`` needs nothing then.

``rshunt`` 1e9 converges at ss_cold but puts 1 nA per volt on the hold nodes, against the
1.5 nA that 1 mV of drift in 2 us on 3 pF allows, and 1e10 moves a 150 fF dummy bootstrap by
7 mV in a 10 ns slot; neither is used.
