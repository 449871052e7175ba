Characterisation method
=======================

This note explains how we measure clock-to-Q, the clear arc, setup and hold of our flip-flops in every side state, and what the last product run and the CI sample gave. Every figure below names the run that made it. A run identifier is the UTC time and the commit, as printed at the top of ``bistable report``.

The cells
---------

``bistable__dff_1`` is a static transmission-gate master-slave flip-flop that captures on the rising edge of CLK. Two inverters buffer the clock into ``clkb`` and ``clkp``. D is inverted once, passes the master's input transmission gate while CLK is low, and is held by the master's forward inverter and its feedback inverter, which closes the loop through a second transmission gate while CLK is high. The slave repeats the structure on the opposite clock phase, and an output inverter drives Q.

``bistable__dffr_1`` adds an asynchronous active-low reset. An inverter makes ``reset`` from RESET_B. The master's forward inverter becomes a NOR of the master node and ``reset``, and the slave's forward inverter a NAND of the slave node and RESET_B. While RESET_B is low the NOR holds ``master_b`` low and the NAND holds ``slave_b`` high, so Q is 0 and both latches are cleared whatever CLK does. With CLK low the master node still follows D, but the NOR output ignores it. ``tests/test_reset.py`` clears a stored 0 and a stored 1 with CLK high and with CLK low, checks Q and the internal nodes of both latches, and then stores a 1 again after RESET_B rises.

``bistable__sdff_1`` is ``bistable__dff_1`` with a scan mux in place of its data inverter. Two tri-state inverters drive ``data_b``, one from D while SCE is low and one from SCD while SCE is high, and an inverter makes ``sce_b``. In each branch the select devices sit next to ``data_b`` and the data devices next to the rails. The master, slave and output are those of ``bistable__dff_1``, so Liberty's ``next_state`` is ``(D&!SCE) | (SCD&SCE)``. ``tests/test_scan.py`` drives all eight levels of D, SCD and SCE through a rising edge in an order where Q changes every time, and checks the stored value. The mux's stacks are wider than the inverter they replace (0.84 um NMOS, 1.4 um PMOS), so that each drives ``data_b`` with at least the inverter's current, but ``data_b`` now carries four drains and D reaches it later, which shows in the setup times of the product run below.

``bistable__edff_1`` uses the same mux as a hold mux. The tri-state inverter of the scan cell's SCD branch takes D and is enabled while DE is high, and the other branch takes ``slave_fb`` and is enabled while DE is low. ``slave_fb`` is the output of the slave's feedback inverter, which has Q's level and is driven in both clock phases, so with DE low the master samples the stored value and the next edge stores it again. Liberty's ``next_state`` is ``(D&DE) | (IQ&!DE)``, as for the kit's ``edfxtp_1``, which feeds its mux from the same kind of node. ``tests/test_enable.py`` clocks all eight levels of D, DE and the stored Q through both enable cells and checks Q before and after each edge.

The drive 2 cells ``bistable__dff_2``, ``bistable__dffr_2``, ``bistable__sdff_2`` and ``bistable__edff_2`` double the output inverter only, as two devices of each type in parallel.

.. list-table::
   :header-rows: 1

   * - Devices
     - W (um)
     - Role
   * - ``Xclock_inv``, ``Xclock_buf``, ``Xdata_inv``, ``Xreset_inv``, ``Xscan_enable_inv``, ``Xenable_inv``
     - 0.42 n, 0.65 p
     - clock, data, reset, scan enable and enable input inverters (``Xdata_inv`` not in the scan and enable cells)
   * - ``Xscan_mux_d``, ``Xscan_mux_scd``, ``Xhold_mux_d``, ``Xhold_mux_q``
     - 0.84 n, 1.4 p, two in series on each side
     - the scan and hold muxes' tri-state inverters
   * - ``Xmaster_gate``, ``Xmaster_hold``, ``Xslave_gate``, ``Xslave_hold``
     - 0.42 n, 0.42 p
     - transmission gates
   * - ``Xmaster_forward``, ``Xslave_forward``
     - 0.42 n, 0.65 p
     - latch forward inverters of ``bistable__dff_1`` and ``_2``
   * - ``Xmaster_nor_pull_down``, ``Xmaster_nor_pull_up``
     - 0.42 n in parallel, 1.0 p in series
     - the master's NOR in the reset cells
   * - ``Xslave_nand_pull_down``, ``Xslave_nand_pull_up``
     - 0.65 n in series, 0.65 p in parallel
     - the slave's NAND in the reset cells
   * - ``Xmaster_feedback``, ``Xslave_feedback``
     - 0.42 n, 0.42 p
     - latch feedback inverters
   * - ``Xoutput``
     - 0.65 n, 1.0 p (twice each at drive 2)
     - output inverter

Every device is ``sky130_fd_pr__nfet_01v8`` or ``pfet_01v8`` at L = 0.15 um, with diffusion areas and perimeters for a single finger with 0.29 um of contacted diffusion on each side, and ``sa`` and ``sb`` from the stress rule below. In the scan mux the node between two stacked devices is an uncontacted 0.21 um strip instead, half of it to each device. The widths are 0.42, 0.65, 0.84, 1.0 and 1.4 um, and ``tests/test_cell.py`` shows a nonzero substrate current at each of them, which the ageing flow will need. The netlists have no layout, so each Liberty area is our estimate in unithd sites: 16 for ``bistable__dff_1`` (24 devices), 17 for ``_2``, 20 and 21 for the reset cells (30 and 32 devices), and 20 and 21 for the scan and enable cells (32 and 34 devices). The kit's ``edfxtp_1`` takes 24 sites.

Layout-dependent stress
-----------------------

Every device carries ``sa`` and ``sb``, the distances from its two gate edges to the ends of its diffusion. BSIM4's stress model is off without them, while the sky130 models carry its parameters (``saref`` 1.04 to 1.81 um), and on the kit's ``dfxtp_1`` it moves clock-to-Q by up to 100 ps and setup and hold by up to 48 ps (table below). Where a diffusion edge is not straight, BSIM4's width-weighted definition applies: 1/(sa + L/2) is the mean of 1/(s + L/2) over the gate's width. No device has more than one finger, so none needs ``sd``, and the netlist test refuses a device with nf > 1 and no ``sd``, or with ``sa`` or ``sb`` not above zero.

The kit's reference cells take the values from the kit's layout. ``bistable stress annotate`` reads each cell from ``sky130_fd_sc_hd.gds`` with KLayout's own extraction (under ``$PYTHON_EXE``), cuts each gate's width into slices at every vertex of the diffusion within it, measures the diffusion that runs on from each gate edge through any neighbouring gates to the end of the strip, and takes the weighted mean. KLayout's netlist comparer pairs each gate with a device of the netlist that ``signoff extract`` writes, and the values are appended to that netlist's device lines in ``build/annotated/``, with nothing else changed. ``signoff/reference.toml`` names these netlists, so the sign-off command simulates what we characterised. On ``dfxtp_1`` the clock input NMOS gets 0.26 and 0.68 um, and the W = 0.64 NMOS, whose left edge lies 0.25 um away over 0.22 um of its width, 0.845 um over 0.06 um and 2.405 um over 0.36 um, gets 0.646 um on that side.

Our cells have no layout, so they take their values from a rule derived from the kit's layouts, ``cells/stress_rule.toml``, which ``bistable stress derive`` writes and ``bistable stress own`` applies. Each source or drain node of a device is counted over the devices of its type. A node of this device alone is the end of a strip, a supply is a rail, and a node shared by two devices or by more is a pair or a multi node. The rail of a data input's stage (gate on D or SCD) is an edge, because the kit draws those stages at the cell's edge with the rail contact ending the strip (0.26 to 0.53 um in all six such devices of the three cells), while a reset or scan-enable device shares its rail mid-strip (up to 3.4 um). A side's class is its own node's kind and that of the device's other side, and it takes the distance that gives the kit's three layouts the same mean of 1/(s + L/2) over the class, since BSIM4's shifts are linear in that inverse. A class with fewer than three kit sides takes the mean of every side with its own node kind. The classes our cells use are these.

.. list-table:: Stress rule (um), as our netlists use it
   :header-rows: 1

   * - Side, other side
     - NMOS
     - PMOS
     - Where in our cells
   * - end, rail
     - 0.262
     - 0.261
     - the output node of an inverter that drives only gates
   * - rail, end
     - 0.667
     - 0.662
     - the rail of that inverter
   * - edge, pair
     - 0.339
     - 0.263
     - the rail of the data input stage
   * - pair, edge
     - 1.672
     - 2.559
     - the data input stage's output
   * - rail, pair
     - 0.738
     - 0.587
     - the rail of an inverter or stack whose output joins one other device
   * - pair, rail
     - 0.923
     - 1.060
     - that output
   * - pair, pair
     - 1.699
     - 1.357
     - transmission gates and the inner devices of stacks
   * - pair, multi and multi, pair
     - 1.175 and 0.632
     - 1.209 and 0.773
     - the scan mux and the reset cells' latch nodes
   * - rail, multi and multi, rail
     - 0.700 and 0.632
     - none
     - the reset cells' master NOR (node kind's mean)
   * - end, pair and pair, end
     - 0.262 and 1.378
     - none
     - the reset cells' slave NAND (node kind's mean)

The rule moves the tables of ``bistable__dff_1`` by tens of picoseconds at slow slews and heavy loads, and by a few at the middle of the grid. These are the product runs of commit ``3053d48`` (no ``sa`` or ``sb``) and of commit ``f117831`` (``20261220T2322Z-f117831``), pushout criterion, in ps.

.. list-table:: ``bistable__dff_1`` without stress and with the rule (ps)
   :header-rows: 1

   * - Table
     - Point (clock slew, load or data slew)
     - ``tt_025C_1v80``
     - ``tt_025C_1v40``
   * - clock-to-Q, rising Q
     - 0.01 ns, 0.5 fF
     - 171.7 to 173.4
     - 293.3 to 298.8
   * - clock-to-Q, rising Q
     - 1.5 ns, 0.5 fF
     - 333.0 to 370.4
     - 719.7 to 758.7
   * - clock-to-Q, rising Q
     - 1.5 ns, 162 fF
     - 1228.4 to 1184.9
     - 2167.6 to 2031.2
   * - clock-to-Q, falling Q
     - 1.5 ns, 162 fF
     - 844.1 to 892.5
     - 1463.9 to 1525.8
   * - setup, rising data
     - 0.1224745 ns, 0.1224745 ns
     - 60.2 to 58.0
     - 96.1 to 92.0
   * - setup, falling data
     - 1.5 ns, 1.5 ns
     - 210.1 to 145.4
     - 244.1 to 161.2
   * - hold, rising data
     - 1.5 ns, 1.5 ns
     - -142.0 to -122.8
     - -228.3 to -205.0
   * - hold, falling data
     - 1.5 ns, 1.5 ns
     - -165.5 to -108.6
     - -151.4 to -82.7

Over the whole 9 by 9 tables setup with falling data moved by -64.7 to -1.9 ps at 1.80 V and -82.9 to -4.5 ps at 1.40 V, and hold with falling data by +0.7 to +56.9 and -0.2 to +68.7 ps, against up to -128 and -176 ps and +122 and +172 ps that the plan gives for the isolated single finger (``sa = sb = 0.29`` um).

Our junction areas and perimeters still assume an isolated contacted diffusion of 0.29 um on each side, so they describe another layout than ``sa`` and ``sb`` do. ``signoff/pending`` holds that.

The rule is checked where a layout exists. ``bistable stress check`` characterises each reference cell twice, on its layout-annotated netlist and on the same netlist with the rule's values instead, at the kit's three constraint slews and at the 0.01, 0.1224745 and 1.5 ns clock slews and smallest, middle and largest loads of its clock-to-Q tables. Clock-to-Q and transitions must agree within 5% or 2 ps. Setup and hold must agree within 10% or 2 ps plus 1% of the entry's clock transition and 1% of its data transition. The rule cannot know which of the kit's drawings a cell would get, and the kit's drawings differ: moving the rail contact of ``dfxtp_1``'s data input stage from 0.26 to 0.525 um (both drawn by the kit, in ``dfxtp_1`` and ``dfrtp_1``) moved its setup and hold by 0.5 to 5.0 ps at a 0.01 ns data transition, 4.7 to 9.2 ps at 0.5 ns and 14.0 to 24.5 ps at 1.5 ns, and moving its clock input stage's rail contact from 0.68 to 0.26 um moved them by 0.2 to 1.2 ps, 5.1 to 6.5 ps and 16.6 to 20.0 ps at those clock transitions. Each slew term is about what one such redraw of the matching input stage does, 0.9 to 1.6% of a 1.5 ns transition. CI runs the check at 1.80 V in ``make reference``, on the clock-to-Q of all three cells and on the setup and hold of ``dfxtp_1`` and ``dfrtp_1``, and fails when it misses. ``make library`` adds the setup and hold of ``sdfxtp_1``, which took 6.6 minutes of a two-core CI run, the whole of ``edfxtp_1``, and the three rule cells at 1.40 V. In the reference step of a clean clone of commit ``fe6d0f0`` the rule passed at 1.80 V with at most 0.85 of its bound (the rise transition of ``dfrtp_1`` at 175 fF) for delays and 0.62 for setup and hold. At 1.40 V, in ``bistable stress check --corner tt_025C_1v40`` on the same clone, it passed ``dfxtp_1`` (worst 0.47) and ``sdfxtp_1`` (0.95) and missed ``dfrtp_1`` at 9 of its 90 entries: Q's rise at 175 fF by up to 6.4% and at 9.4 fF by 5.9%, against 5%, and hold with falling data at 0.01 ns by 4.5 ps against 4.3 ps. The kit draws that cell's output PMOS at 0.30 and 0.26 um, and the rule gives our output PMOS 0.66 and 0.26 um from the other cells' shared rails. That miss stands on ``signoff/pending``, which ``make library`` passes to the check, so a miss of another cell, or a listed cell that passes, still stops it. The rule is derived from the same three cells it is checked on. ``bistable stress check --held-out`` derives each cell's rule from the other two layouts only, and on commit ``64efcbb`` at 1.80 V it passed ``dfxtp_1`` at 0.42 and ``dfrtp_1`` at 0.95 of their bounds. It cannot check ``sdfxtp_1``, because only that cell has NMOS nodes shared by more than two devices (its scan mux), so the other two give no distance for them. The kit's ``edfxtp_1`` came after the rule and is kept out of its derivation, so its layout is one the rule has not seen, and ``make library`` checks it at 1.80 V. At 1.40 V its layout run cannot be primed (design review R56), so it stays out of that check. At 1.80 V the rule missed it at 3 of 108 entries, all D with falling data at a 0.5 ns clock transition or at 1.5 ns on both axes, worst 1.75 of the bound (hold at 0.5 / 0.01 ns, -100.4 ps against the layout's -85.5 ps), while its delays and transitions, and its DE tables, passed. Derived from all four layouts, the rule still missed that entry (1.48 of its bound), so adding the fourth layout would not mend it. The miss stands on ``signoff/pending`` (design review R54). A planted fault that gives every side the isolated single finger's 0.29 um misses at 14 of the 36 clock-to-Q entries of ``dfxtp_1`` at 1.40 V (worst 1.62 of its bound), where the rule passes at 0.22.

.. list-table:: ``dfxtp_1`` at ``tt_025C_1v80``: the layout's stress against none, and the rule against the layout (ps)
   :header-rows: 1

   * - Tables
     - Layout against none
     - Rule against layout
   * - clock-to-Q, rising Q
     - -100.0 to +35.5
     - -2.5 to -0.7
   * - clock-to-Q, falling Q
     - -9.3 to +36.7
     - -0.5 to -0.3
   * - rise transition
     - -142.5 to -0.8
     - -2.1 to 0.0
   * - setup and hold, pushout
     - -47.7 to +38.2
     - -5.0 to +4.3

That table comes from characterising three netlists of ``dfxtp_1`` (without ``sa`` and ``sb``, with the layout's values, and with the rule's values of commit ``49f4137``, which are today's) with the reference flow in a scratch copy of the working tree, on 2026-12-20 between 22:46 and 22:58 UTC. The redraws were run in the same way up to 23:03 UTC. The edge class was added after the first of these runs. Without it the rule was up to 11.9 ps off at ``dfxtp_1``'s entries with a 1.5 ns data transition, and with it 5.0 ps.

Corners and grids
-----------------

The kit header (``sky130_fd_sc_hd__tt_025C_1v80.lib``, read up to its first cell) gives the units, the 50% delay thresholds, the 20% and 80% slew thresholds with a derate of 1.0, and the eight slews of its driver waveform, 0.01 to 1.5 ns. From each cell's counterpart (``sky130_fd_sc_hd__dfxtp_1``, ``dfxtp_2``, ``dfrtp_1``, ``dfrtp_2``, ``sdfxtp_1`` and ``sdfxtp_2``) we read only the index vectors of its clock-to-Q tables (seven clock slews by seven loads, 0.5 fF to 162 fF for ``dfxtp_1`` and 175 fF for ``dfrtp_1``, and larger loads at drive 2) and its pushout percentage of 10. The clear arc uses the same seven slews of RESET_B and the same loads. No table value of the kit is read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - ``tt_025C_1v80``
     - tt
     - 1.80 V
     - 25 C
   * - ``tt_025C_1v40``
     - tt
     - 1.40 V
     - 25 C

A slew of s ns is a straight full-swing ramp of s / 0.6 ns, the way the kit's driver waveform is drawn. Setup and hold tables have the related (clock) slew on index_1 and the constrained (data) slew on index_2. Both axes are the kit's eight slews plus 1.0 ns, because the last interval of 0.65 to 1.5 ns was too wide. On the kit's eight slews, interpolation at a clock slew of 1.075 ns and a data slew of 0.035 ns missed a direct search by 2.4, 4.7 and 3.9 ps at 1.80 V, against the 2 ps (or 5%) allowed, in the off-grid run of 20:39 UTC on 2026-12-19, made before the first commit. With 1.0 ns on the clock axis alone, one point in the last interval of both axes still missed at 1.40 V (hold, falling data, 7.4 ps against 4.7 ps), so the data axis gained it too. Both axes now have nine slews. The scan cells' clock axis has a tenth, 0.825 ns. In ``make library`` of commit ``cceeb67`` (runs ``20261220T1148Z-cceeb67``) the SCE hold table with rising SCE at 1.40 V was looked up at a clock slew of 0.8254 ns and an SCE slew of 0.0381 ns 3.34 ps above the direct search (3.35 ps for ``_2``), against 3.16 ps allowed, and both tables were left out. Its two side states cross between the 0.65 and 1.0 ns clock slews (D = 0 and SCD = 1 is larger at 0.65 ns, D = 1 and SCD = 0 at 1.0 ns), so the largest of them has a kink there that a bilinear lookup overestimates. Clock-to-Q tables use the counterpart's seven by seven axes.

Testbench
---------

One testbench holds the sky130 combined models (section tt), the cell netlist, a piecewise-linear source on every input, a supply source and a load capacitor on Q. A worker process sources it once, which takes 12 to 14 s, and then sets every source and the load with ``alter`` before each transient, so that nothing carries over from the run before. Temperature is in the deck text.

Each capture run goes through the same steps.

1. A fast priming pulse on CLK (0.01 ns slew, rising at 0.05 ns and falling at 0.65 ns) stores the value opposite to the one the run expects, so Q has an edge to measure. For hold, D then moves to the value to be captured at 0.35 ns, while the master is closed.
2. Q must settle before the measured edges. The ready time is 1.1 ns plus 30 ns per pF of load, scaled by (1.8 / VDD)\ :sup:`2`. A run whose Q is more than 1% of VDD from the primed value at the ready time stops with an error, because a slow edge left over from priming would shift the clock-to-Q we compare against.
3. The measured clock ramp and data ramp follow. For setup, data's 50% crossing comes ``offset`` ns before the clock's, and for hold ``offset`` ns after it. The later of the two ramps starts at the ready time at the earliest.
4. The run ends a settle time after both ramps. The settle time is three times the relaxed clock-to-Q, at least 0.6 ns.

The maximum time step is 10 ps for searches. Against a 1 ps step it moves the relaxed clock-to-Q at the 5 fF load of the searches by 0.47 ps at 1.80 V and 0.09 ps at 1.40 V, and at 50 fF by 0.30 ps and 0.02 ps (``tests/test_engine.py::test_step_error``, 0.1224745 ns slews, run on commit ``5e618e6``). The test holds every case under 0.5 ps, which the 5 fF case at 1.80 V only just meets.

Clock-to-Q and clear runs need a finer step over their edges, because Q edges at the smallest loads last about 15 ps, but ngspice keeps one maximum step for a whole transient. These runs therefore keep the 10 ps step and take breakpoints over a window instead. Every run sets a pulse of zero amplitude on the ground source ``Vvgnd`` (``alter @vvgnd[pulse]``), with a corner every 4 ps below 10 fF and every 7.5 ps above, over the window from a fifth of the way up the clock (or RESET_B) ramp to its 50% point plus 0.32 ns x (1.8 / VDD), a fifth of the ramp and 10 ns/pF x load x (1.8 / VDD)\ :sup:`2`. At each breakpoint ngspice restarts at a tenth of its last step and doubles it from there, so it takes about four steps between corners, the longest about 2.1 ps and 4 ps. VGND stays at exactly 0 V. A run without a window (a search or a capacitance run) sets the pulse's only corner 1 ns after its stop, where it sets no breakpoint. ``tests/test_delay_step.py`` runs one search stimulus with the deck's plain DC ground source, with that late pulse, and again after a paced run in the same session, and requires the three waveforms to be equal to the last bit, so the searches are those of the deck before the window.

Before the window, these runs took a 1 ps step below 10 fF and 3 ps above over their whole window. ``tests/test_delay_step.py`` compares the paced run with that whole-window step at a 0.01 ns clock slew and 0.5 fF, at 1.5 ns and 162 fF (both 1.80 V), and at 0.1224745 ns and 9 fF at 1.40 V, for a rising and a falling Q, and holds delay and transition within 0.1 ps. It does the same for ``bistable__dffr_2`` at 0.01 ns, 0.5 fF and 1.40 V, where Q's edge ends latest after the clock among the smallest loads, and requires Q's 80% point to fall inside the window in every case. A clock-to-Q or clear run ends 0.5 ns plus 30 ns per pF of load, scaled by (1.8 / VDD)\ :sup:`2`, after the last ramp, which is the time a heavy load's Q takes to come within 1% of its rail. A run whose Q is not there yet is repeated with twice the time, up to four times.

We compared the two ways on every delay table. The CI sample plan was pointed at all six cells without constraint tables in two scratch clones, one of commit ``b335a59`` (whole-window step) and one of commit ``3053d48`` (window), and each characterised the clock-to-Q, transition, clear and capacitance tables of all six cells at both corners with two workers. The two sets of tables differ by at most 0.076 ps (the clear arc of ``bistable__dffr_2`` at 1.40 V), and the pin capacitances not at all. The same commits then ran the delay-only cells of the real CI sample, ``bistable__dffr_1`` and ``bistable__sdff_1`` at both corners, with one worker each, side by side on two cores while the other six ran the product library below.

.. list-table::
   :header-rows: 1

   * - Commit
     - Runs
     - Time
     - Time a run
   * - ``b335a59``, whole-window step
     - 1,229
     - 929 s
     - 0.756 s
   * - ``3053d48``, window
     - 1,106
     - 487 s
     - 0.440 s

The time a run is the worker's wall time from one table entry to the next, so it includes the capacitance runs and the measurement. The run count fell because a heavy load's first run now waits long enough. Processor time alone was measured run by run over the whole clock-to-Q grid of one side state at both corners (196 runs), one process a cell and four at a time on the machine's eight cores, on commit ``b58497b``. The median run took 0.238 s for ``bistable__dff_1``, 0.304 s for ``bistable__sdff_1``, 0.314 s for ``bistable__dffr_1`` and 0.315 s for ``bistable__dffr_2``, against under 0.3 s asked, so the three larger cells miss it by up to 5% and stand on ``signoff/pending``. A 20 ps maximum step outside the window would have cut the runs further, but it aborted a run of ``bistable__dffr_1`` with a time step too small, as the two-register path deck's runs do when the step grid lands just short of a source corner.

Criteria
--------

.. list-table::
   :header-rows: 1

   * - Criterion
     - A run passes when
   * - pass-fail
     - Q ends within 10% of VDD of the value that must be stored
   * - pushout
     - it passes pass-fail, and clock-to-Q is at most 1.1 times the relaxed clock-to-Q
   * - pass-fail, glitch rule
     - Q stays within 10% of VDD of its stored value from the ready time to the end of the run

The relaxed clock-to-Q is measured at the same slews and load with the data ramp ending 1 ns before the clock ramp starts (for hold, starting 1 ns after it ends). The pushout criterion fills the Liberty tables, and the pass-fail values go into the report (``bistable report``).

Two captures of the enable cell pass by keeping the stored Q, with D unequal to it: DE falling before the edge (setup) and DE rising after it (hold). A passing run then has no Q edge, so there is no clock-to-Q to push out, and a failing one stores D. These two tables (``fall_constraint`` of DE's ``setup_rising`` and ``rise_constraint`` of its ``hold_rising``) are filled by a pass-fail search under the glitch rule, which also fails a run whose Q dips by more than a tenth of VDD and recovers. The Liberty comment of each such table and ``bistable report`` name the criterion, and the result records it for every table, so the writer refuses a table filled by another criterion than the plan's. Since a passing run has no clock-to-Q, these searches keep the relaxed run's settle window for every run: 2.5 ns after the last ramp plus the load's priming wait, 2.65 ns at 1.80 V and 2.75 ns at 1.40 V with 5 fF.

Searches
--------

Each table entry is one search object, and its runs serve both criteria. It first runs the relaxed point, then bisects for pass-fail to 0.25 ps, then finds the pushout point with a TOMS 748 root finder on clock-to-Q minus its limit to 0.1 ps. Both ends of the pushout bracket are captures, one over and one under the limit, because a failed capture has no clock-to-Q. A bracket starts 10 ps either side of a guess, which is the neighbouring entry of the same row, and widens by doubling. Each criterion may use at most 30 runs. A search that cannot bracket, or runs out of runs, is listed as a bracket error with its reason, and ``bistable liberty`` refuses to write a library that lacks its table. Only a narrow fault build, which measures part of the grid on purpose, writes with ``--partial``, and its file names every table it leaves out.

The Q load of every setup and hold search is 5 fF. We chose it on the kit's nine constraint points of ``dfxtp_1`` at ``tt_025C_1v80``, characterised on the kit's extracted layout at 1.7, 5, 15 and 50 fF in four runs made between 20:26 and 20:38 UTC on 2026-12-19, before the first commit and with a shorter priming wait than today's. The median error against the kit's tables was 10.8%, 10.7%, 11.1% and 11.6%, so the choice hardly matters there, and 5 fF (about three D inputs) also keeps the priming wait short. The load and the pushout percentage are recorded in each result's scope, every Liberty cell with setup and hold tables names them in a comment, and ``bistable offgrid`` and ``bistable golden`` search at the load and percentage of the result or golden file they check. The load moves setup and hold, and at 50 fF by more than the gate between grid points allows, so the tables hold at 5 fF and a run at another load is partial.

Side states and the clear arc
-----------------------------

The side state of a search is the level of every input other than the clock and the constrained pin. ``src/bistable/plan.py`` evaluates the cell's ``next_state`` (with the clear, if any) for every combination of those levels and keeps the states in which the constrained pin decides what is stored. A search in any other state is refused before a run, because every offset would then pass or fail alike. RESET_B is held at 1 in every state, so a search with RESET_B = 0 is refused as well.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Side states measured
     - Refused
   * - ``bistable__dffr_1``, ``_2``
     - D
     - RESET_B = 1
     - RESET_B = 0
   * - ``bistable__sdff_1``, ``_2``
     - D
     - SCE = 0, SCD = 0 or 1
     - SCE = 1
   * - ``bistable__sdff_1``, ``_2``
     - SCD
     - SCE = 1, D = 0 or 1
     - SCE = 0
   * - ``bistable__sdff_1``, ``_2``
     - SCE
     - D = 0 and SCD = 1, or D = 1 and SCD = 0
     - D equal to SCD
   * - ``bistable__edff_1``, ``_2``
     - D
     - DE = 1
     - DE = 0
   * - ``bistable__edff_1``, ``_2``
     - DE
     - D = 0 with a stored 1, or D = 1 with a stored 0
     - D equal to the stored Q

The scan cell therefore has 24 constraint tables a corner: three pins, setup and hold, rising and falling, each in two states. The enable cell has 12, since D has one state. Every state is measured in ``make library``, and each entry of the written table is the largest over the states. The Liberty file says in a comment before each table how many entries each state set, and ``bistable report`` prints, beside each table, the number of the state that set each entry. A state whose table failed fails the written table, because its entries could have been the largest. ``bistable offgrid`` searches every state at each point between grid points and compares the largest with the library.

SCE is searched like a data pin, but Q follows it or its inverse. With D = 0 and SCD = 1 a rising SCE stores 1, and with D = 1 and SCD = 0 it stores 0, so the expected and primed values of Q come from ``next_state``, not from the edge of the pin. A run writes the primed Q through the cell's own mux. The priming clock edge sees the state before the capture when that state already stores the primed value. Otherwise one data input is changed for the priming edge, the constrained pin first and never a select or held pin, so the priming goes through whichever input SCE selects. Every input then moves to its level before the capture at 0.35 ns, while CLK is high and the master is closed. At the ready time the run checks Q and every input, each within 1% of VDD of its planned level. For a hold search of SCE rising with D = 1 and SCD = 0, for example, D is 0 at the priming edge and stores a 0, D returns to 1, and the run expects Q to stay at 1 while SCE rises after the clock.

A next state that reads the stored value (IQ) makes it part of a side state wherever the constrained pin's effect depends on it, which is DE's case. The stored value then sets the primed Q, instead of the opposite of what the capture stores. Q before the priming edge is unknown, so the priming levels must write the primed value whatever was stored: the fewest inputs are changed, a data input before a select pin, and the enable cell is primed through D with DE = 1. For a DE search with D = 0 and a stored 1, D is 1 and DE is 1 at the priming edge, and then D falls to 0 and DE moves to its level before the capture, so the ready-time check sees D unequal to Q.

``tests/test_scan_runs.py`` primes four such runs from a testbench whose operating point is pushed towards a stored 0 and, in a second session, towards a stored 1 (``.nodeset`` on ``master``, ``master_b``, ``slave`` and ``slave_b``). The two start from opposite values of Q and reach the same primed state within 1% of VDD on Q and all four latch nodes. The same test compares one SCE setup entry with a plain ngspice deck written without our bench, at 0.1224745 ns slews, 5 fF and 1.80 V, with D = 1 and SCD = 0. Six copies of the cell share one clock, one with a relaxed SCE and five with SCE 3, 1.5 and 0 ps either side of our pushout value, and the deck's own pushout point is interpolated between them. In that test run on commit ``b0504a6`` the search gave 138.85 ps and the plain deck 138.78 ps, with relaxed clock-to-Q of 224.56 ps and 224.15 ps. The test requires 1 ps.

``tests/test_enable.py`` does the same for the enable cell. Four runs (DE setup with falling and with rising DE, DE hold with rising DE, and D hold) reach the same primed state from either ``.nodeset``, and in the three DE runs D is on the other rail from Q at the ready time. The DE setup-falling and hold-rising searches at 0.1224745 ns slews bracket under the glitch rule, with every failing run earlier than every passing one and 0.25 ps between the last two. A plain deck with DE rising, D = 0 and a stored 1 puts its pushout point within 1 ps of our search: in that test run on commit ``eb9ff41`` the search gave 138.03 ps and the deck 137.94 ps, with relaxed clock-to-Q of 221.12 ps and 220.58 ps.

Clock-to-Q is measured in every state that passes data through D or SCD (four for the scan cell, one for the enable cell, D with DE = 1), and each entry is the slowest of them, with that state's transition. A reset cell's clock-to-Q is measured with RESET_B = 1.

The clear arc (``timing_type : clear``, ``timing_sense : positive_unate``) is measured like clock-to-Q, over RESET_B slew and Q load on the counterpart's axes. A priming clock edge stores 1 with D = 1, CLK then stays low, and RESET_B falls from the ready time with the table's slew. The delay runs from the 50% crossing of RESET_B to that of Q, and the fall transition between Q's 80% and 20% points. CLK low is the slower state where the delay is long. In ``tests/test_clear.py`` run on commit ``62a853a`` the clear took 643.4 ps with CLK low and 590.8 ps with CLK high at a 1.5 ns slew and 66 fF, and 144.4 ps against 145.1 ps at 0.1224745 ns and 3.5 fF, where CLK high is slower by less than the 2 ps that the sign-off command allows. D makes no difference, since the reset path runs through the slave's NAND. The same test compares one clear entry with a plain ngspice deck written without our bench (0.1224745 ns, 9.35 fF, 1.80 V): both give 169.81 ps and a fall transition of 55.69 ps.

Runs, the cache and results
---------------------------

A characterisation is cut into tasks, which come from the table plan of the cell's kind (``src/bistable/plan.py``). A constraint task is one row of a table (one corner, constrained pin, side state, check, data edge and clock slew), searched along its data slews in order, because each search starts from a guess taken from the entries before it. A delay task is one input slew of one arc in one side state with every load and the arc's Q edges (both for clock-to-Q, the falling one for the clear arc), and a capacitance task is one input pin with both edges. Each capacitance run first stores a 0 or a 1 with a priming clock edge, then rests the other inputs low (RESET_B high) and takes the charge of one ramp on the pin, and the library writes for each edge the larger of the two stored values, which is the load a driver of the pin can meet (RESET_B rising starts in reset, so it has a stored 0 only). States in which a data pin's branch is selected or a select pin moves the mux output draw up to 19% more charge and are not covered (``review:capacitance:selected_states``). The parent process hands each worker one task at a time, longest first, and the worker sends back every table entry as soon as it is finished, together with the runs it simulated for it. Those runs reach the cache at once. A worker that dies is replaced, and its task is handed out once more with the runs of its finished entries, which then come back from those runs without a simulation, so the values equal those of an unbroken run. A task whose worker dies a second time fails, and its unfinished entries are listed with the reason. Ctrl-C stops the workers and keeps what the cache holds, so the same command run again simulates only what is missing. The progress bar counts table entries against their total.

The cache key of a run is a SHA-256 hash over everything the scalar result depends on.

.. list-table::
   :header-rows: 1

   * - Part of the key
     - Why
   * - the deck after substitution
     - process section, temperature and the paths of the models and the netlist
   * - the netlist's bytes
     - an edited netlist at an unchanged path must miss
   * - every source, the load, the window, the step, the breakpoint window and the measurement asked for
     - a run sets all of them, so nothing carries over from the run before
   * - ngspice's full version banner and the session's option lines
     - another build or option of the simulator must miss
   * - every model file of the combined library
     - an updated PDK must miss
   * - the source of the ``measure`` package, the Q load of the searches and the pushout percentage
     - the cached scalars come from our Python measurement code

Before anything is simulated, the command checks every cell and corner name, the grid indices, the PDK files and the cache file, and it locks the results file of each corner, so a second run that would write the same file stops at once. A run on part of the grid or of the checks, or at another constraint load or pushout percentage, is partial. It refuses to start where a whole run's results would be replaced, and ``bistable liberty`` writes a library from it only with ``--partial``. ``bistable liberty`` renders the whole file and checks every left-out table against the pending list before it replaces the old file, so a write that fails leaves the old library as it was, and the file's header counts what it leaves out.

``bistable offgrid`` takes its points from the axes of the result it checks and merges its rows into ``build/results/PLAN/CELL.offgrid.json``, so a run on one corner or one check replaces only the rows of the tables it searched. Each row carries a SHA-256 hash of the whole table it judged, as the writer prints it to ten significant digits, and the gate of the Liberty writer passes a table only when its hash is the judged one, so a table that changed at any entry after its searches is left out. ``make library`` deletes a cell's rows before searching it again.

The product library
-------------------

``make library`` of commit ``1d42574`` ran from 18:10 UTC on 2026-12-21 in a clean clone from an empty cache, on six workers, while a two-core CI run and our own tests used the other cores. The characterisation and the direct searches took 133 minutes, with no bracket error and no failed delay or capacitance entry. ``bistable offgrid`` searched every setup and hold table at its three kit grid points and six points between grid points, in every side state, and the largest over the states was within 5% or 2 ps of the staging library's lookup at every point: 72 points a corner for each plain and reset cell, 216 for each scan cell and 144 for each enable cell. The four DE hold-rising tables of the enable cells are withheld, because they stand on ``signoff/pending`` (design review R55). ``tests/built`` passed (20 tests), and ``signoff run signoff/library.toml`` ended with SIGNOFF PASS (liberty 64 of 64 items, logic 32 of 32, arcs 300 of 300), noting the two withheld arcs. The stress rule's checks of the same ``make library`` found the entries past their bounds that ``signoff/pending`` lists (see Layout-dependent stress). ``bistable report --plan product --summary`` gives one line a cell and corner, from which this table is taken. Its time a run is the mean over every run of the corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Runs
     - Runs an entry, pass-fail, pushout and glitch rule
     - Time a run (s)
     - Worst direct search (ps of allowed, clock / data slew in ns)
   * - ``bistable__dff_1``
     - ``tt_025C_1v80``
     - 5,236
     - 10.4 and 5.5
     - 0.105
     - +1.01 of 2.25, setup falling data, 0.8254 / 0.03809
   * - ``bistable__dff_1``
     - ``tt_025C_1v40``
     - 5,508
     - 10.6 and 6.1
     - 0.109
     - +1.05 of 2.78, hold falling data, 0.3912 / 0.3912
   * - ``bistable__dff_2``
     - ``tt_025C_1v80``
     - 5,210
     - 10.4 and 5.4
     - 0.106
     - +1.02 of 2.25, setup falling data, 0.8254 / 0.03809
   * - ``bistable__dff_2``
     - ``tt_025C_1v40``
     - 5,488
     - 10.6 and 6.0
     - 0.118
     - +1.09 of 2.84, hold falling data, 0.3912 / 0.3912
   * - ``bistable__dffr_1``
     - ``tt_025C_1v80``
     - 5,206
     - 10.4 and 5.2
     - 0.125
     - +0.94 of 2.00, setup falling data, 0.8254 / 0.03809
   * - ``bistable__dffr_1``
     - ``tt_025C_1v40``
     - 5,574
     - 10.6 and 6.1
     - 0.140
     - +1.61 of 5.07, setup falling data, 0.8254 / 0.03809
   * - ``bistable__dffr_2``
     - ``tt_025C_1v80``
     - 5,235
     - 10.4 and 5.3
     - 0.133
     - +0.92 of 2.00, setup falling data, 0.8254 / 0.03809
   * - ``bistable__dffr_2``
     - ``tt_025C_1v40``
     - 5,559
     - 10.6 and 6.1
     - 0.163
     - +1.60 of 5.09, setup falling data, 0.8254 / 0.03809
   * - ``bistable__sdff_1``
     - ``tt_025C_1v80``
     - 34,494
     - 10.3 and 5.4
     - 0.170
     - +3.13 of 5.74, hold rising data, 1.25 / 1.25
   * - ``bistable__sdff_1``
     - ``tt_025C_1v40``
     - 36,501
     - 10.6 and 6.1
     - 0.187
     - +1.13 of 2.00, setup falling data, 1.25 / 0.03809
   * - ``bistable__sdff_2``
     - ``tt_025C_1v80``
     - 34,412
     - 10.3 and 5.4
     - 0.147
     - +3.06 of 5.74, hold rising data, 1.25 / 1.25
   * - ``bistable__sdff_2``
     - ``tt_025C_1v40``
     - 36,509
     - 10.6 and 6.1
     - 0.189
     - +1.14 of 2.00, setup falling data, 1.25 / 0.03809
   * - ``bistable__edff_1``
     - ``tt_025C_1v80``
     - 13,762
     - 10.4, 5.5 and 10.4
     - 0.208
     - +1.16 of 2.00, hold rising data, 1.25 / 0.03809
   * - ``bistable__edff_1``
     - ``tt_025C_1v40``
     - 14,503
     - 10.6, 6.3 and 10.6
     - 0.188
     - +1.75 of 2.00, setup rising data, 0.8254 / 0.03809
   * - ``bistable__edff_2``
     - ``tt_025C_1v80``
     - 13,749
     - 10.4, 5.5 and 10.4
     - 0.187
     - +1.16 of 2.00, hold rising data, 1.25 / 0.03809
   * - ``bistable__edff_2``
     - ``tt_025C_1v40``
     - 14,467
     - 10.6, 6.2 and 10.6
     - 0.189
     - +1.76 of 2.00, setup rising data, 0.8254 / 0.03809

The plain and reset cells have four constraint tables a corner (setup and hold, rising and falling data) of 81 entries, the clock-to-Q arc's four tables and, for the reset cells, the clear arc's two. The scan cells have twelve written constraint tables a corner of 90 entries, each the largest of two measured tables, and the clock-to-Q arc's four. The enable cells have eight written constraint tables a corner of 81 entries, those of DE each the largest of two measured tables, of which the product library withholds DE's hold with rising DE, and the clock-to-Q arc's four. ``doc/results.rst`` holds every table of the two drive 1 cells under both criteria, and ``bistable report`` prints any of them from ``build/results/product``. Three entries of each pushout table give their shape (ps, at clock and data slews of 0.01, 0.1224745 and 1.5 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Table
     - ``bistable__dff_1``
     - ``bistable__dffr_1``
   * - ``tt_025C_1v80``
     - setup, rising data
     - 46.4, 58.0, 131.0
     - 74.0, 72.0, 147.0
   * - ``tt_025C_1v80``
     - setup, falling data
     - 70.0, 73.4, 145.4
     - 86.7, 88.1, 170.4
   * - ``tt_025C_1v80``
     - hold, rising data
     - -28.0, -44.7, -122.8
     - -29.8, -47.2, -132.1
   * - ``tt_025C_1v80``
     - hold, falling data
     - -20.9, -31.3, -108.6
     - -27.3, -38.0, -123.9
   * - ``tt_025C_1v40``
     - setup, rising data
     - 86.2, 92.0, 235.4
     - 143.4, 132.4, 262.9
   * - ``tt_025C_1v40``
     - setup, falling data
     - 151.7, 142.1, 161.2
     - 180.4, 171.8, 198.6
   * - ``tt_025C_1v40``
     - hold, rising data
     - -43.3, -59.7, -205.0
     - -45.4, -62.0, -215.1
   * - ``tt_025C_1v40``
     - hold, falling data
     - -28.7, -35.8, -82.7
     - -38.1, -44.1, -103.5

The reset cell needs more setup than ``bistable__dff_1``, because the master's NOR, with its two PMOS devices in series, drives ``master_b`` more slowly than an inverter does. Its clear takes 81.8 ps at a 0.01 ns RESET_B slew and 0.5 fF, 170.9 ps at 0.1224745 ns and 9.4 fF, and 1004.3 ps at 1.5 ns and 175 fF at 1.80 V.

The scan cell needs more setup on D than ``bistable__dff_1`` and holds less, because ``data_b`` is driven through two devices in series and carries four drains. Its clock-to-Q at 0.1224745 ns and 9 fF, the slowest of its four states, is 259.9 ps (rising Q) and 237.7 ps (falling Q) at 1.80 V, within 0.2 ps of ``bistable__dff_1``'s 259.7 ps and 237.5 ps, since the master, slave and output are the same. SCD is within a few ps of D, since its branch of the mux is the same. SCE is another matter. With D = 1 and SCD = 0 a rising SCE must turn a stored 1 into a 0, and with D = 0 and SCD = 1 a stored 0 into a 1, and the two states set different entries of the same table.

.. list-table:: ``bistable__sdff_1`` at ``tt_025C_1v80``, largest over the side states (ps)
   :header-rows: 1

   * - Pin
     - Table
     - Edge of the pin
     - 0.01, 0.1224745 and 1.5 ns
   * - D
     - setup
     - rising
     - 76.8, 82.6, 182.6
   * - D
     - setup
     - falling
     - 126.1, 120.3, 207.0
   * - D
     - hold
     - rising
     - -56.3, -69.8, -177.4
   * - D
     - hold
     - falling
     - -69.8, -74.9, -177.2
   * - SCD
     - setup
     - rising
     - 72.4, 80.9, 182.7
   * - SCD
     - setup
     - falling
     - 128.5, 121.5, 206.8
   * - SCD
     - hold
     - rising
     - -52.5, -68.4, -177.5
   * - SCD
     - hold
     - falling
     - -72.0, -76.0, -177.0
   * - SCE
     - setup
     - rising
     - 143.6, 137.6, 145.4
   * - SCE
     - setup
     - falling
     - 111.0, 127.5, 222.6
   * - SCE
     - hold
     - rising
     - -38.6, -54.8, -120.9
   * - SCE
     - hold
     - falling (too early with SCE raised last, see ``review:priming:select_history``)
     - -46.3, -52.6, -161.2

The enable cell's D tables are within 0.32 ps of the scan cell's SCD tables at 1.80 V and 0.94 ps at 1.40 V, at the clock slews they share, since the hold mux is the scan mux with D in SCD's branch. Its clock-to-Q at 0.1224745 ns and 9 fF is 260.3 ps (rising Q) and 237.5 ps (falling Q). Its DE tables take the larger of the states D = 0 with a stored 1 and D = 1 with a stored 0. The state with D = 1 sets most of the hold with rising DE (73 of 81 entries at 1.80 V) and the state with D = 0 most of the setup with falling DE (73 of 81).

.. list-table:: ``bistable__edff_1``, largest over the side states (ps, at clock and data slews of 0.01, 0.1224745 and 1.5 ns)
   :header-rows: 1

   * - Corner
     - Table
     - Edge of DE
     - Criterion
     - Entries
   * - ``tt_025C_1v80``
     - setup
     - rising
     - pushout
     - 145.2, 138.0, 145.4
   * - ``tt_025C_1v80``
     - setup
     - falling
     - glitch rule
     - 98.1, 120.7, 221.4
   * - ``tt_025C_1v80``
     - hold
     - rising
     - glitch rule (withheld, R55)
     - -52.3, -66.4, -137.8
   * - ``tt_025C_1v80``
     - hold
     - falling
     - pushout
     - -50.2, -56.9, -171.0
   * - ``tt_025C_1v40``
     - setup
     - rising
     - pushout
     - 282.9, 273.8, 260.8
   * - ``tt_025C_1v40``
     - setup
     - falling
     - glitch rule
     - 167.7, 183.3, 301.2
   * - ``tt_025C_1v40``
     - hold
     - rising
     - glitch rule (withheld, R55)
     - -95.5, -105.0, -246.8
   * - ``tt_025C_1v40``
     - hold
     - falling
     - pushout
     - -77.8, -74.9, -169.5

Falling data needs more setup than rising data at 54 of the 81 entries at 1.80 V and at 49 at 1.40 V, because the data inverter switches below half the supply. With a slow clock and fast data it is the other way round. At 1.80 V rising data needs more from a clock slew of 0.28 ns with data slews up to 0.05 ns, and at a 1.5 ns clock slew with data slews up to 1.0 ns. At 1.40 V it needs more from a clock slew of 0.5 ns with data slews up to 0.28 ns, and from a 0.65 ns clock slew at every data slew.

Each library carries the limits of the kit's own files. ``default_max_transition`` and every pin's ``max_transition`` are 1.5 ns, the last slew of every axis, so no lookup of a slew extrapolates. Q's ``max_capacitance`` is the largest load at which its rise and fall transitions stay within 1.5 ns at every clock slew, interpolated on the load axis. At 1.80 V that is the last load of each cell's axis (0.162, 0.303, 0.175, 0.322, 0.163, 0.309, 0.171 and 0.303 pF for ``bistable__dff_1``, ``_2``, ``bistable__dffr_1``, ``_2``, ``bistable__sdff_1``, ``_2``, ``bistable__edff_1`` and ``_2``), and at 1.40 V it is 0.1298, 0.2369, 0.1298, 0.2368, 0.1298, 0.2369, 0.1298 and 0.2369 pF.

The drive 2 cells are faster at heavy loads, as a sense check that would catch swapped netlists. ``tests/test_reset.py``, run on commit ``62a853a``, gave a clock-to-Q at 0.1224745 ns and 175 fF of 1174.8 ps (rising Q) and 775.5 ps (falling Q) for ``bistable__dff_1`` against 714.3 ps and 525.0 ps for ``_2``, and 1191.9 ps and 789.2 ps for ``bistable__dffr_1`` against 732.8 ps and 538.9 ps for ``_2``.

The CI sample
-------------

CI cannot afford the product library on two cores, so it builds a fixed sample, listed in ``cells/sample.toml``. It holds ``bistable__dff_1`` with all its tables on the full grids at both corners, gated by ``bistable offgrid`` as in the product, and ``bistable__dffr_1``, ``bistable__sdff_1`` and ``bistable__edff_1`` at both corners with their delay tables (clock-to-Q in every state, and the clear arc) but no setup or hold tables. The reset cell's constraint tables took about 10,800 runs in the product run and the scan cell's about 71,000, against some 14 minutes for the 10,700 of ``bistable__dff_1`` in CI, which the budget of 50 minutes on two cores cannot carry beside the other steps. Their constraints are checked by golden points instead. ``tests/cases/golden_dffr_1.json`` was written by ``bistable golden --write FILE --cell bistable__dffr_1 --from-run`` from the product run ``20261220T2332Z-f117831``, ``tests/cases/golden_sdff_1.json`` in the same way from the product run ``20261221T0014Z-f117831``, and ``tests/cases/golden_edff_1.json`` from the product-plan run ``20261221T0523Z-2e67c39`` of ``bistable__edff_1`` and its direct searches. Each file states the Q load and pushout percentage of its searches, which ``bistable golden`` uses. For each table and side state they hold the entry at 0.1224745 ns on both axes and the direct search at 1.25 ns on both axes (the last interval), at 1.80 V, 8 points for the reset cell, 48 for the scan cell and 24 for the enable cell. The enable cell's 8 points of DE setup with falling DE and DE hold with rising DE hold the glitch rule's pass-fail value, and the other files and points the pushout value. ``make built`` searches these points again from an empty cache and requires each within 1 ps of the committed value. The test in ``tests/built/test_gated.py`` requires every constraint table in the written library to have passed its direct searches, and the cells held to golden points to carry none in the sample.

A clean clone's ``.ci/run`` of commit ``8ccb945``, held to two cores with ``taskset`` on an otherwise idle machine with an empty HOME, passed in 52.0 minutes: 0.4 to set up, 8.4 for the unit tests, 16.8 for the sample, 16.0 for the four reference cells and the stress rule's check, 6.1 for the golden points and the checks on the built libraries, and 4.2 for sign-off, within the 60 minutes CI may take and over the plan's 50 (``signoff/pending``). A clean clone's ``.ci/run`` of commit ``95e4579``, with the enable cell in the sample and ``edfxtp_1`` in the reference run, held to two cores with ``taskset`` and an empty HOME while the other six cores ran the product library, took 57.9 minutes: 0.8 to set up, 8.8 for the unit tests, 18.2 for the sample, 16.8 for the four reference cells and the stress rule's check, 9.3 for the golden points (8, 48 and 24) and the checks on the built libraries, and 4.2 for sign-off. Its sign-off stopped at one fault whose patch no longer applied to ``characterise.py``, which is mended, and that fault's narrow build takes about a minute, so a passing run takes about 59 minutes, within the 60 minutes CI may take and over the plan's 50 (``signoff/pending``). The enable cell's delay tables, its golden points and ``edfxtp_1`` account for the growth over the run of commit ``164b0be``. That run, on an otherwise idle machine, passed in 54.1 minutes, within the 60 minutes CI may take but over the 50 minutes the plan allows on two cores. Its steps took 0.7 minutes to set up, 7.7 for the unit tests, 19.9 for the sample, 13.8 for the three reference cells and the stress rule's check, 7.1 for the golden points (8 and 48) and the checks on the built libraries, and 4.9 for sign-off, of which the four faults took 3.9. The run of commit ``0f108b3`` before it, which also checked the setup and hold of ``sdfxtp_1`` against the rule in CI, took 62.8 minutes, 6.6 of them for those searches. The run of commit ``b58497b``, before ``sa`` and ``sb``, took 39.1 minutes. The machine ran slower in these runs: right after the run of ``0f108b3`` the delay runs of ``bistable__dffr_1`` of commit ``b58497b`` took 0.485 and 0.601 s a run, against 0.410 and 0.483 s in that commit's own run.

The libraries agree with ngspice where we checked them. The first four rows are from the clean clone's ``.ci/run`` of commit ``00ecdfe`` (29.3 minutes on all eight cores, every step passed) and the product run above, and the last from ``tests/test_engine.py`` run on commit ``5e618e6``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - ``signoff run`` of ``signoff/bistable.toml`` (logic, liberty, arcs, rebuilt, faults) and of ``signoff/library.toml``
     - SIGNOFF PASS, with delays and slews on and between grid points within 5% or 2 ps
   * - ``bistable offgrid``, 72 direct searches of each plain or reset cell and 432 of each scan cell at both corners
     - every point within 5% or 2 ps of the library's lookup, the worst of each cell as in the table above
   * - ``tests/built/test_timed_path.py``, two-register minimum period of ``bistable__dff_1``
     - OpenSTA within 10% of ngspice at both corners and clock slews of 0.1224745 and 0.5 ns
   * - ``tests/built/test_built_sta.py``
     - OpenSTA's setup and hold check values equal our lookup of the file, at a grid point, off the grid in both axes and in the last interval, for every cell with constraint tables and each of its constrained pins (``bistable__dff_1`` in CI, all eight cells in ``make library``, with D, SCD and SCE of the scan cells and D and DE of the enable cells each tied so that it decides the stored value, and a table withheld on ``signoff/pending`` excused by its row). Yosys maps the plain register of ``sta/small.v`` to ``bistable__dff_1``, its register with an active-low asynchronous reset to ``bistable__dffr_1`` and its register with a load enable to ``bistable__edff_1``, and infers no scan cell, which scan insertion places
   * - ``tests/test_engine.py``, a plain ngspice deck without our bench
     - at 0.1224745 ns slews, 50 fF and 1.80 V, for setup and hold with rising and falling data, the flip-flop keeps the right value 1 ps on the safe side of our pass-fail value and loses it 1 ps on the other, and its clock-to-Q is under 1.1 times the deck's own relaxed clock-to-Q 1 ps on the safe side of our pushout value and over it (or fails) 1 ps on the other (table below)

.. list-table:: Plain-deck second simulation (ps)
   :header-rows: 1

   * - Check
     - Data
     - Pass-fail
     - Pushout
   * - setup
     - rising
     - 55.9
     - 57.5
   * - setup
     - falling
     - 65.8
     - 73.5
   * - hold
     - rising
     - -51.3
     - -48.9
   * - hold
     - falling
     - -50.6
     - -44.2

The relaxed clock-to-Q of the plain deck and that of our bench agree within 0.45 ps in all four cases.

The sign-off command compares setup and hold only roughly (the cell must work at the table's value and be disturbed 30% short of it). It did not catch rise and fall data swapped in a 3 by 3 table, so that fault is caught by ``bistable offgrid --where grid``, which searches the table's own grid points again.

Reference cells
---------------

The kit's ``sky130_fd_sc_hd__dfxtp_1``, ``sky130_fd_sc_hd__dfrtp_1``, ``sky130_fd_sc_hd__sdfxtp_1`` and ``sky130_fd_sc_hd__edfxtp_1`` are characterised by the same code on the netlists that ``signoff extract signoff/reference.toml`` writes from the kit's layout, with capacitances, and with ``sa`` and ``sb`` from the kit's layout (see Layout-dependent stress). Their constraints are measured on the kit's own three slews (0.01, 0.5 and 1.5 ns), where the comparison is made, and their clock-to-Q and the clear arc of ``dfrtp_1`` on the full seven by seven grids. Clock-to-Q of ``sdfxtp_1`` is the slowest of its four states, as for our scan cell.

The constraint tables of ``sdfxtp_1`` take one side state for D (SCD = 0, SCE = 0) and one for SCD (D = 0, SCE = 1), and both states for SCE, with the larger written. The kit's tables carry no ``when``, so they must hold in every state, and its SCE tables lie by the larger state. At clock and data slews of 0.01 ns and 1.80 V our searches of the kit's extracted ``sdfxtp_1`` gave an SCE setup (rising) of 274.9 ps with D = 1 and SCD = 0 and 139.7 ps with D = 0 and SCD = 1, against the kit's 259.6 ps, and an SCE hold of -80.8 ps with D = 0 and SCD = 1 and -157.7 ps with the other state, against the kit's -81.0 ps (the side tables of the reference run below, in ``build/results/product/sky130_fd_sc_hd__sdfxtp_1__tt_025C_1v80.json``). For D and SCD the other data input moves any entry of our own ``bistable__sdff_1`` by at most 0.4 ps in the product run above, while SCE's two states differ by up to 91 to 191 ps in each of its eight tables, so one state stands for both there.

``edfxtp_1`` is measured like our enable cell: D with DE = 1, and DE in both of its states (D = 0 with a stored 1, D = 1 with a stored 0), with the larger written. Its DE setup with falling DE and hold with rising DE are filled by the glitch rule, as ours are. The kit does not say how it measured those two tables.

In the reference step of a clean clone of commit ``00ecdfe`` (runs ``20261221T0748Z-00ecdfe``, ``0749Z``, ``0751Z`` and ``0752Z``) and its ``signoff run signoff/reference.toml``, which ended with SIGNOFF PASS, the median errors against the kit's tables were as follows. The three older cells give the same figures as the run of commit ``fe6d0f0``, since their netlists and the rule are unchanged.

.. list-table::
   :header-rows: 1

   * - Tables
     - ``dfxtp_1``
     - ``dfrtp_1``
     - ``sdfxtp_1``
     - ``edfxtp_1``
     - Together
     - Bound
   * - delay
     - 3.1% of 98
     - 3.6% of 147
     - 2.5% of 98
     - 5.1% of 98
     - 3.6% of 441
     - 10%, with slews
   * - slew
     - 5.0% of 98
     - 4.1% of 147
     - 1.8% of 98
     - 6.6% of 98
     - 4.4% of 441
     - 10%, with delays
   * - setup and hold
     - 5.4% of 36
     - 6.1% of 36
     - 8.9% of 108
     - 6.8% of 72
     - 6.6% of 252
     - 10%

The setup and hold of ``edfxtp_1`` are pushout values except its DE setup with falling DE and DE hold with rising DE, which are the glitch rule's pass-fail. Those two tables agree best with the kit: their median errors are 0.6% and 2.4%, against 16.7% for DE setup with rising DE, 0.5% and 15.2% for D setup with rising and falling data, and 1.5% and 10.9% for D hold (from the sign-off command's comparison file). The kit's DE tables are larger than those of our ``bistable__edff_1`` (DE setup with falling DE at 0.01 ns slews 229.1 ps in the kit, 233.7 ps on the kit's extracted layout, 98.1 ps for our cell in the product run below). We have not traced which part of the kit's circuit makes the difference.

Without ``sa`` and ``sb`` these medians were 10.7%, 12.0%, 12.4% and 11.3% for setup and hold and 8.3%, 7.3%, 5.3% and 7.3% for slews (the CI run of commit ``b58497b``), and the constraint median stood under a class bound of 20%. The reason was that from a 0.01 ns to a 1.5 ns clock slew the kit's clock-to-Q grew about 28 ps more than ngspice gave on the kit's extracted netlists (28.7 ps for ``dfxtp_1``, 28.0 ps for ``dfrtp_1`` and 28.3 ps for ``sdfxtp_1``, mean of rise and fall at the smallest load), which moved the kit's setup down and its hold up as the clock slowed. The stress terms were that drift. With the layout's ``sa`` and ``sb`` the kit's clock-to-Q grows only 1.1, 0.8 and 0.9 ps more than ours, and taking even that out of our entries changes the constraint medians by less than 0.4 points (5.5%, 5.9% and 8.6%). ``make results`` computes these figures from the sign-off command's comparison file into ``doc/results.rst``. The constraint class is now held to the 10% of extracted netlists, as a ``[[goal]]`` in ``signoff/reference.toml`` that the sign-off command judges over the four cells together.
