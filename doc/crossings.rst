Corner crossings
================

The locked limits close the channel at three corners: tt, ss_cold (slow, 1.08
V, -20 C) and ff_hot (fast, 1.32 V, 85 C). The two extremes move process,
supply, temperature and passives together, but the specification's ranges also
allow the crossings, such as slow transistors at 85 C or fast ones at 1.08 V.
Before the corners count as closed, each block's shortest bench is run once at
those crossings, outside CI.

``sweeps/crossings.toml`` includes ``signoff/channel.toml`` and adds ten
corners to the three of the lock, so every bench and row is the one that CI
runs. It sits outside ``signoff/`` because CI runs every configuration there.
vcm is 0.6 V and vref is 0.4 V at every corner, as in the lock.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - vdd (V)
     - temp (C)
     - res, cap
     - hbt
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - bcs
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - wcs
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -20
     - bcs
     - wcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - bcs
   * - sf_hot_low
     - sf
     - 1.08
     - 85
     - typical
     - typical
   * - fs_hot_low
     - fs
     - 1.08
     - 85
     - typical
     - typical
   * - sf_cold_high
     - sf
     - 1.32
     - -20
     - typical
     - typical
   * - fs_cold_high
     - fs
     - 1.32
     - -20
     - typical
     - typical

sf is slow NMOS with fast PMOS and fs the reverse (``mos_sf`` and ``mos_fs`` of
the kit's ``cornerMOSlv.lib``). In ss_cold_bcs and ff_hot_wcs the passives
are set against the transistors. The HBT corner follows the transistors there,
which makes no difference because the channel has no HBT.

Running the sweep
-----------------

``make crossings`` runs the short benches below at every crossing corner, one
``signoff sim sweeps/crossings.toml BENCH --corner C --samples 0`` each, and
prints a table of every row against its limit. Mismatch samples are not part
of the sweep. The runs go one at a time unless ``CROSSINGS_JOBS`` says
otherwise (``make crossings CROSSINGS_JOBS=2``), and each ``signoff sim``
uses one core. ``CROSSINGS_CORNERS`` narrows the corners.

.. list-table:: Benches of the sweep
   :header-rows: 1

   * - Block
     - Bench
     - Rows
   * - preamp_core
     - preamp_ac, preamp_noise, preamp_loop
     - preamp_gain, preamp_bandwidth, preamp_highpass, preamp_noise,
       preamp_phase_margin
   * - integ1 and its OTA
     - int1_loop
     - int1_loop_margin, int1_cm_loop_margin
   * - integ2
     - int2_loop
     - int2_loop_margin, int2_cm_loop_margin
   * - bias
     - bias_startup at ramp_us 0, 1 and 1000
     - bias_startup (worst of the three)
   * - comparator, clockgen, testmux
     - test at vtest = 0.2 V (``make crossings-channel``)
     - test_density

The comparator, clockgen and testmux have no bench shorter than the
whole-channel ``test``, which takes 15 to 25 minutes a run, so it has its own
target. ``CROSSINGS_CHANNEL_CORNERS`` picks its corners.

preamp_noise joined the sweep after the runs of the Results section below,
and its figures are in the section Input noise at the end. The noise row
fails at four of the ten crossings, all with fast PMOS.

Every run writes what signoff printed, its exit status and its CPU time to
``build/crossings/short/BENCH.CORNER.txt`` (``build/crossings/channel/`` for
the channel target), next to signoff's own folder with the deck and the
ngspice log. A failed run does not stop the others. The table at the end is
also kept as ``summary.txt``, and the target exits with an error when any
figure is missed or missing. Each target empties its folder first, so the
table only holds runs that the target made.

Results
-------

All figures below come from one ``make crossings CROSSINGS_JOBS=2`` on commit
1161c52 of branch wt-crossings, run on 2026-12-23, on the schematic. It took
12 minutes of wall clock and 24 CPU minutes for 50 runs. No row was missed.
Twenty figures are missing, at the four cold corners with a 1.32 V supply,
and the next section gives the reason for each.

.. list-table:: Transistors against supply, temperature and passives
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_hot_wcs
   * - preamp_gain (dB)
     - 45 to 47
     - 45.87
     - no figure
     - 45.81
     - no figure
     - 46.07
     - 45.65
   * - preamp_bandwidth (kHz)
     - at least 8
     - 11.0
     - no figure
     - 17.1
     - no figure
     - 15.8
     - 12.6
   * - preamp_highpass (Hz)
     - at most 100
     - 10.6
     - no figure
     - 32.9
     - no figure
     - 5.8
     - 24.7
   * - preamp_phase_margin (deg)
     - at least 55
     - 94.9
     - no figure
     - 97.5
     - no figure
     - 95.7
     - 96.9
   * - int1_loop_margin (deg)
     - at least 60
     - 85.4
     - 85.0
     - 82.8
     - no figure
     - 82.8
     - 87.5
   * - int1_cm_loop_margin (deg)
     - at least 45
     - 104.9
     - 115.7
     - 109.7
     - no figure
     - 93.5
     - 116.7
   * - int2_loop_margin (deg)
     - at least 60
     - 84.4
     - 83.6
     - 81.9
     - 85.2
     - 83.0
     - 85.4
   * - int2_cm_loop_margin (deg)
     - at least 45
     - 105.0
     - 115.6
     - 109.4
     - 116.8
     - 95.0
     - 117.2
   * - bias_startup (us)
     - at most 20
     - 0.86
     - 0.79
     - 0.70
     - 0.90
     - 0.88
     - 0.74
   * - Status
     -
     - met
     - no figure for the preamp
     - met
     - no figure for the preamp and integ1
     - met
     - met

.. list-table:: Skewed NMOS and PMOS
   :header-rows: 1

   * - Row
     - Limit
     - sf_hot_low
     - fs_hot_low
     - sf_cold_high
     - fs_cold_high
   * - preamp_gain (dB)
     - 45 to 47
     - 45.94
     - 45.85
     - no figure
     - no figure
   * - preamp_bandwidth (kHz)
     - at least 8
     - 13.7
     - 13.5
     - no figure
     - no figure
   * - preamp_highpass (Hz)
     - at most 100
     - 22.2
     - 15.6
     - no figure
     - no figure
   * - preamp_phase_margin (deg)
     - at least 55
     - 95.5
     - 96.1
     - no figure
     - no figure
   * - int1_loop_margin (deg)
     - at least 60
     - 84.0
     - 84.6
     - no figure
     - 86.6
   * - int1_cm_loop_margin (deg)
     - at least 45
     - 110.8
     - 105.3
     - no figure
     - 115.3
   * - int2_loop_margin (deg)
     - at least 60
     - 82.9
     - 83.3
     - 83.9
     - 84.9
   * - int2_cm_loop_margin (deg)
     - at least 45
     - 110.9
     - 104.9
     - 118.2
     - 115.1
   * - bias_startup (us)
     - at most 20
     - 0.77
     - 1.04
     - 0.87
     - 0.83
   * - Status
     -
     - met
     - met
     - no figure for the preamp and integ1
     - no figure for the preamp

Runs without a figure
---------------------

Preamp at -20 C and 1.32 V
~~~~~~~~~~~~~~~~~~~~~~~~~~

``preamp_ac`` and ``preamp_loop`` printed no figure at ff_cold, ss_cold_high,
sf_cold_high and fs_cold_high. The log of ``preamp_ac`` at ss_cold_high reads
as follows, and the other seven end the same way::

    Note: Starting spice3 gmin stepping
    Warning: spice3 gmin stepping failed
    Note: Starting source stepping
    Warning: source stepping failed
    Note: Transient op started
    Note: Transient op finished successfully
    no figures: out sits at 0.38053 V, the operating point is off

out sat at 0.416 V (ff_cold), 0.381 V (ss_cold_high), 0.521 V (sf_cold_high)
and 0.295 V (fs_cold_high) in ``preamp_ac``, and within 25 mV of those in
``preamp_loop``.

We read this as the wrong start, not as a fault of the preamp. The nodeset
(``benches/preamp_nodeset.inc``) picks its column by the supply alone, so each
of these corners starts from the levels that ff_hot has at 85 C. The chain
gate bias vpr moves strongly with process and temperature (16 mV at ss_cold,
0.308 V at ff_hot, ``doc/failures/bias_vpr_ss_cold.rst``), and Newton finds the
chain operating point only from within a few mV of it. Two more runs back this
reading. Neither is part of the table above.

- ``preamp_powerup``, which starts every node at 0 V and needs no nodeset,
  settled with out within 50 mV of 0.6 V at all four corners (``signoff sim
  sweeps/crossings.toml preamp_powerup --corner C --samples 0``, commit
  1161c52). preamp_settling was 79 ms at ff_cold, 578 ms at ss_cold_high,
  133 ms at sf_cold_high and 295 ms at fs_cold_high, against 1000 ms.
- A copy of the generated ``preamp_ac`` deck, with the nodeset's supply bounds
  edited so that it starts from the tt or the ss_cold column, found the
  operating point at ff_cold, sf_cold_high and fs_cold_high from both columns,
  with the same figures from each. ss_cold_high converged only from the
  ss_cold column. The gain was 45.9 to 46.1 dB, the bandwidth 11.9 to
  17.9 kHz and the high-pass corner 5.1 to 34.4 Hz, all within their limits.

The preamp rows at these four corners stayed without a figure until the
benches could start there. Since the preamp decks start from a settling
transient of their own (``doc/failures/preamp_settled_start.rst``), both
benches print figures at all four corners, from ``signoff sim
sweeps/crossings.toml preamp_ac preamp_loop --corner
ff_cold,ss_cold_high,sf_cold_high,fs_cold_high`` with the runner of
97d1874:

====================  =======  ============  ============  ============
Figure                ff_cold  ss_cold_high  sf_cold_high  fs_cold_high
====================  =======  ============  ============  ============
gain_db               46.08    45.89         45.98         46.01
f_high_khz            17.9     11.9          14.6          14.4
f_low_hz              34.4     5.1           20.3          14.2
pm_deg                96.3     95.2          95.8          95.7
out - vcm (mV)        -1.1     6.0           3.5           1.5
====================  =======  ============  ============  ============

Every figure meets its row. Over 20 mismatch samples at each of these
corners out sat up to 82.8, 74.6, 84.9 and 50.6 mV from vcm, which is the
offset of ``doc/failures/preamp_offset.rst``. The samples beyond the deck's
50 mV check printed no AC figures.

First integrator at ss_cold_high and sf_cold_high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``int1_loop`` printed no pm_deg or cm_pm_deg at ss_cold_high and
sf_cold_high. The bench withholds its margins when the held state's output
common mode is more than 20 mV from vcm, and its printed line at ss_cold_high
holds::

    tcm050=0.61537, tcm060=0.61932, tcm070=0.62285,
    cm_err_sum050_mv=15.332, cm_err_sum060_mv=19.328, cm_err_sum070_mv=22.861,
    cm_err_mv=22.861

At sf_cold_high cm_err_mv was 23.8 mV. The held state here agrees with the
clocked transient, because cm_err at each summing-node case equals the
transient's own output common mode (tcm) less vcm. So the bound trips on a
real offset of the common-mode feedback, not on a held state gone wrong. The
offset grows with slow NMOS, cold and a high supply, and with the summing
nodes at 0.7 V. For the same three cases ``int1_loop`` gave a worst of
14.8 mV at ss_cold, 12.3 mV at tt and -9.0 mV at ff_hot (diagnostic runs at
commit 1161c52), and 19.9 mV at fs_cold_high in the sweep, just inside the
bound. The log still holds the loop phases at the crossover from before that
check (-92.8 deg differential and -63.0 deg common mode at ss_cold_high, so
margins of about 87 and 117 deg), but they are not figures of the run. ``int2_loop`` met its rows at both
corners.

Whole channel
-------------

The ``test`` bench was run at three of the crossings with ``make
crossings-channel CROSSINGS_CHANNEL_CORNERS="ss_hot ff_cold sf_hot_low"
CROSSINGS_JOBS=2`` on commit 1161c52, on 2026-12-23. We chose the slow corner
at low supply and 85 C, the fast corner at -20 C, where the clock
generator's delays and so its non-overlap gaps are shortest, and slow NMOS at
low supply, which weakens the NMOS side of the comparator and the switches. The three runs took 45 minutes of
wall clock and 67 CPU minutes.

.. list-table:: Whole channel in test mode, vtest = 0.2 V
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot
     - ff_cold
     - sf_hot_low
     - Status
   * - test_density (density_err)
     - at most 0.02
     - 0
     - 0
     - 0
     - met
   * - Run time (min)
     -
     - 21.2
     - 23.7
     - 22.8
     -

Each run counted 192 ones in 256 clocks, which is exactly the ideal density
of 0.75 at vtest = 0.2 V. The other seven crossings, and vtest = -0.2 and 0 V,
were not run.

Second run on a changed OTA
---------------------------

``make crossings CROSSINGS_JOBS=2`` was run again on a copy of the design
that carried the settled start of the preamp decks (since taken out again,
``doc/failures/preamp_settled_start.rst``) and the common-mode fix of
``doc/failures/integrator_cm_offset.rst``. int1_loop then gave its margins at all ten corners
(82.2 to 87.0 deg differential, 94.4 to 120.0 deg common mode), with the
output common mode within 6.5 mV of vcm. The settled start gave preamp
figures within the limits at ff_cold, ss_cold_high and sf_cold_high. Two
preamp runs stopped with "timestep too small" at node vcm inside the
settling transient of ``benches/preamp_nodeset.inc``: preamp_ac at
fs_cold_high (at 32 us, in the supply ramp) and preamp_loop at ss_cold_bcs
(at 228 us). Those two stops belong to the settled start and went with it.

Common-mode fix in the cell
---------------------------

The common-mode fix is now in ``cells/ota.spice``. ``signoff sim
sweeps/crossings.toml int1_loop --corner ss_cold_high,sf_cold_high`` on the
cells of commit 9b586e3 gave an output common-mode error of -3.9 and 3.8 mV, a differential margin
of 87.0 and 85.3 deg and a common-mode margin of 118.8 and 120.0 deg. At the
three locked corners int1_loop and int2_loop read the figures of the copy
exactly (``doc/failures/integrator_cm_offset.rst``). The other eight
crossings were not rerun on the cell.

Preamp with the lag well
------------------------

``make crossings CROSSINGS_BENCHES="preamp_ac preamp_loop" CROSSINGS_JOBS=2``
on the cells of a05c0b6 (the preamp with the lag well of ``doc/preamp.rst``)
met every preamp row at all ten crossing corners:

==========================  ==============  ==============================
Row                         Limit           Range over the ten corners
==========================  ==============  ==============================
preamp_gain (dB)            45 to 47        45.65 (ff_hot_wcs) to 46.09
preamp_bandwidth (kHz)      at least 8      11.0 (ss_hot) to 17.76
preamp_highpass (Hz)        at most 100     4.08 to 27.65 (ff_cold)
preamp_phase_margin (deg)   at least 55     94.87 (ss_hot) to 97.55
==========================  ==============  ==============================

Every run ended with exit 0 and took 7 to 21 s. The other benches of
``make crossings`` were not rerun, because the lag touches only preamp_core.

clockgen timing
---------------

clockgen's phase edges were taken at every locked and crossing corner with
``signoff sim sweeps/clockgen_timing.toml clockgen_timing --corner C --samples 0``,
outside CI. The deck loads clockgen with integ1's input branch, as
preamp_thd does, and reads the third clock. The figures are the strict ones
of ``scripts/clock_timing.tcl``. A phase is on from the first of its gates
past vdd/2 until the last has left, with p1e and p1eb counted in phase 1.
The advance runs from p1e and p1eb both past vdd/2 to the first gate of the
input switch.

The first table is the cell of ae3aec1 (deck of 88fe7b9, one run a corner).
Its p1e advance was under 5 ns at tt, at every fast corner and at
ss_cold_high. The two advance stages then went from 75 fF to 200 fF each, and
the second table is that cell (``build/ctl``, one run of all 13 corners with
``-j 4``, deck of 3bcc99b).

============  ===========  ===========  ===========  ===========  ===========  ===========
Corner        p1 to p2     p2 to p1     p1e advance  p1 to p2     p2 to p1     p1e advance
              75 fF (ns)   75 fF (ns)   75 fF (ns)   200 fF (ns)  200 fF (ns)  200 fF (ns)
============  ===========  ===========  ===========  ===========  ===========  ===========
tt            10.06        10.18        4.79         10.07        10.18        9.77
ss_cold       14.93        15.04        6.52         14.92        15.04        14.00
ff_hot        7.84         7.94         3.77         7.85         7.93         7.51
ss_hot        17.59        17.73        8.32         17.58        17.73        17.09
ff_cold       6.19         6.27         2.91         6.19         6.27         5.90
ff_hot_low    10.20        10.33        4.90         10.20        10.33        9.76
ss_cold_high  9.98         10.08        4.68         9.98         10.08        9.67
ss_cold_bcs   12.45        12.57        5.33         12.44        12.57        11.50
ff_hot_wcs    9.44         9.54         4.55         9.45         9.53         9.10
sf_hot_low    13.59        13.72        6.54         13.58        13.72        13.02
fs_hot_low    13.12        13.26        6.29         13.12        13.26        12.88
sf_cold_high  8.06         8.15         3.82         8.06         8.15         7.71
fs_cold_high  7.65         7.74         3.60         7.66         7.74         7.44
============  ===========  ===========  ===========  ===========  ===========  ===========

With 200 fF on the advance stages every gap and the advance hold 5 ns at every
corner. ff_cold is the tightest, with a gap of 6.19 ns and an advance of 5.90 ns
(``doc/failures/clockgen_edges.rst``).

The test bench reads the same figures from its own phases, 20 to 40 us into
the whole channel at vtest = 0 V (``signoff sim signoff/channel.toml test
--corner C --samples 0 --at vtest=0.0 -j 1`` at 88fe7b9 and 3bcc99b, with
the cell with 75 fF advance stages), and once at tt with 200 fF (``--at
vtest=0.2`` at eeb100c, which also ran the model stage):

==========  =============  ===============  ===========  ==========================
Corner      nonoverlap_ns  p1e_advance_ns   density_err  Run
==========  =============  ===============  ===========  ==========================
tt          10.133         4.833            0            fast setting, 17.7 CPU min
ss_cold     15.009         6.551            0            tight retry after a stop
                                                         at 5.93 us, 29.0 CPU min
tt, 200 fF  10.146         9.836            0            fast setting, 16.0 min
                                                         and 1.2 min of model stage
==========  =============  ===============  ===========  ==========================

Input noise
-----------

``make crossings CROSSINGS_BENCHES=preamp_noise CROSSINGS_JOBS=8`` on the
cells of 0cefc04, on the extracted core, run on 2026-12-26, took 40 s of
wall clock and 3.1 CPU minutes for 10 runs and exited 1 with 4 of the 10
figures missed:

============  ===  =======  ========  ========  ===========  ======
Corner        MOS  vdd (V)  temp (C)  res, cap  vn_uvrms     Status
                                                (at most 4)
============  ===  =======  ========  ========  ===========  ======
ss_hot        ss   1.08     85        wcs       3.735        met
ff_cold       ff   1.32     -20       bcs       4.111        missed
ff_hot_low    ff   1.08     85        bcs       4.611        missed
ss_cold_high  ss   1.32     -20       wcs       3.078        met
ss_cold_bcs   ss   1.08     -20       bcs       3.148        met
ff_hot_wcs    ff   1.32     85        wcs       4.160        missed
sf_hot_low    sf   1.08     85        typical   4.109        missed
fs_hot_low    fs   1.08     85        typical   3.844        met
sf_cold_high  sf   1.32     -20       typical   3.543        met
fs_cold_high  fs   1.32     -20       typical   3.248        met
============  ===  =======  ========  ========  ===========  ======

Every corner that misses has fast PMOS, which is the type of the input pair
and of the bias chains: sf_hot_low (slow NMOS, fast PMOS) misses where
fs_hot_low meets the row. Fast PMOS is not enough alone: sf_cold_high, at
-20 C and 1.32 V, meets it with 3.543 uVrms. None is worse than ff_hot's 4.615 uVrms in the
CI run of 152d0ae, so the row keeps that figure on ``signoff/pending``.
