Characterisation method
=======================

This note explains how we measure clock-to-Q, setup and hold of our flip-flops, and what the last full run of ``bistable__dff_1`` gave. Every figure below names the run that made it. A run identifier is the UTC time and the commit, as printed at the top of ``bistable report``.

The cell
--------

``bistable__dff_1`` is a static transmission-gate master-slave flip-flop that captures on the rising edge of CLK. Two inverters buffer the clock into ``clkb`` and ``clkp``. D is inverted once, passes the master's input transmission gate while CLK is low, and is held by the master's forward inverter and its feedback inverter, which closes the loop through a second transmission gate while CLK is high. The slave repeats the structure on the opposite clock phase, and an output inverter drives Q.

.. list-table::
   :header-rows: 1

   * - Devices
     - W (um)
     - Role
   * - ``Xclock_inv``, ``Xclock_buf``, ``Xdata_inv``
     - 0.42 n, 0.65 p
     - clock and data input inverters
   * - ``Xmaster_gate``, ``Xmaster_hold``, ``Xslave_gate``, ``Xslave_hold``
     - 0.42 n, 0.42 p
     - transmission gates
   * - ``Xmaster_forward``, ``Xslave_forward``
     - 0.42 n, 0.65 p
     - latch forward inverters
   * - ``Xmaster_feedback``, ``Xslave_feedback``
     - 0.42 n, 0.42 p
     - latch feedback inverters
   * - ``Xoutput``
     - 0.65 n, 1.0 p
     - output inverter

Every device is ``sky130_fd_pr__nfet_01v8`` or ``pfet_01v8`` at L = 0.15 um, with diffusion areas and perimeters for a single finger with 0.29 um of contacted diffusion on each side. We keep to widths of 0.42, 0.65 and 1.0 um because ``tests/test_cell.py`` shows a nonzero substrate current at each of them, which the ageing flow will need. The netlist has no layout, so the Liberty area is our estimate of 16 unithd sites.

Corners and grids
-----------------

The kit header (``sky130_fd_sc_hd__tt_025C_1v80.lib``, read up to its first cell) gives the units, the 50% delay thresholds, the 20% and 80% slew thresholds with a derate of 1.0, and the eight slews of its driver waveform, 0.01 to 1.5 ns. From the counterpart ``sky130_fd_sc_hd__dfxtp_1`` we read only the index vectors of its clock-to-Q tables (seven clock slews by seven loads, 0.5 fF to 162 fF) and its pushout percentage of 10. No table value of the kit is read.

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

A slew of s ns is a straight full-swing ramp of s / 0.6 ns, the way the kit's driver waveform is drawn. Setup and hold tables have the related (clock) slew on index_1 and the constrained (data) slew on index_2. The data axis is the kit's eight slews. The clock axis is the same eight plus 1.0 ns, because the last interval of 0.65 to 1.5 ns was too wide: in the run RUN_EIGHT, interpolation at a clock slew of 1.075 ns and a data slew of 0.035 ns missed a direct search by 2.4, 4.7 and 3.9 ps at 1.80 V, against the 2 ps (or 5%) allowed. Clock-to-Q tables use the counterpart's seven by seven axes.

Testbench
---------

One testbench holds the sky130 combined models (section tt), the cell netlist, a piecewise-linear source on every input, a supply source and a load capacitor on Q. A worker process sources it once, which takes 12 to 14 s, and then sets every source and the load with ``alter`` before each transient, so that nothing carries over from the run before. Temperature is in the deck text.

Each capture run goes through the same steps.

1. A fast priming pulse on CLK (0.01 ns slew, rising at 0.05 ns and falling at 0.65 ns) stores the value opposite to the one the run expects, so Q has an edge to measure. For hold, D then moves to the value to be captured at 0.35 ns, while the master is closed.
2. Q must settle before the measured edges. The ready time is 1.1 ns plus 30 ns per pF of load, scaled by (1.8 / VDD)\ :sup:`2`. A run whose Q is more than 2% of VDD from the primed value at the ready time stops with an error, because a slow edge left over from priming would shift the clock-to-Q we compare against.
3. The measured clock ramp and data ramp follow. For setup, data's 50% crossing comes ``offset`` ns before the clock's, and for hold ``offset`` ns after it. The later of the two ramps starts at the ready time at the earliest.
4. The run ends a settle time after both ramps. The settle time is three times the relaxed clock-to-Q, at least 0.6 ns.

The maximum time step is 10 ps for searches. Against a 1 ps step it moves clock-to-Q by 0.30 ps at 1.80 V and 0.02 ps at 1.40 V (``tests/test_engine.py``, 0.05 pF, 0.1224745 ns slews). Clock-to-Q tables take 1 ps below 10 fF and 3 ps above, because Q edges at the smallest loads last about 15 ps.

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

The relaxed clock-to-Q is measured at the same slews and load with the data ramp ending 1 ns before the clock ramp starts (for hold, starting 1 ns after it ends). The pushout criterion fills the Liberty tables, and the pass-fail values go into the report (``bistable report``).

Searches
--------

Each table entry is one search object, and its runs serve both criteria. It first runs the relaxed point, then bisects for pass-fail to 0.25 ps, then finds the pushout point with a TOMS 748 root finder on clock-to-Q minus its limit to 0.1 ps. Both ends of the pushout bracket are captures, one over and one under the limit, because a failed capture has no clock-to-Q. A bracket starts 10 ps either side of a guess, which is the neighbouring entry of the same row, and widens by doubling. Each criterion may use at most 30 runs. A search that cannot bracket, or runs out of runs, is listed as a bracket error, and its table is left out of the library.

The Q load of every setup and hold search is 5 fF. We chose it on the kit's nine constraint points of ``dfxtp_1`` at ``tt_025C_1v80``, characterised on the kit's extracted layout at 1.7, 5, 15 and 50 fF. The median error against the kit's tables was 10.8%, 10.7%, 11.1% and 11.6%, so the choice hardly matters there, and 5 fF (about three D inputs) also keeps the priming wait short.

Results of the last full run
----------------------------

RESULTS

Reference cell
--------------

REFERENCE
