Design review
=============

The channel plan was reviewed before any circuit was drawn, by readers who had
only the requirements and the plan and who worked concrete cases by hand and
with difference-equation models of the loop. A second reading of the plan
added case S1, and cases D1 and D2 were found in simulation while the preamp
was built. The table keeps every finding with the run that now covers it.
"Pending" means the part that covers the finding is not built yet, and the
finding stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each p1 edge kicks the preamp output through Cs1. With only 0.5 pF on
       the output it dips 0.27 V, the second stage cuts off, and the charge
       left on Cc builds a one-sided error of about 10 mV (HD2 near -35 dB).
     - high
     - Reservoir Cres of 10 pF on the output kept the dip under 60 mV. Cres
       is now one 2.5 pF MIM unit (R19); preamp_thd reads -67.21, -70.41
       and -75.04 dB at tt, ss_cold and ff_hot with it
       (``doc/failures/cres_pin_order.rst``, ``doc/preamp.rst``).
     - ``preamp_thd``: the preamp drives the clocked testmux and the integ1
       input branch (sampler) with a live bit pattern, every corner.
   * - R2
     - The pseudo-resistors' third harmonic through Cf gives HD3 of -51 dB at
       f_low = 100 Hz.
     - high
     - f_low at or under about 35 Hz at ff_hot, where it is highest. The
       preamp now biases its inputs through bias-tracked PMOS chains (see
       ``doc/failures/preamp_gate_current.rst``), and f_low is 33.6 Hz at
       ff_hot in the CI run of cc8e9d8.
     - ``preamp_thd`` and ``preamp_ac`` (f_low_hz) at ff_hot.
   * - R3
     - The SC common-mode feedback node and the summing nodes have no DC path,
       so an operating point is set by leakage and the loop gain is taken
       around a railed amplifier.
     - high
     - The loop benches settle with a clocked transient, hold those nodes
       through bench-only 100 MOhm resistors for .op and .ac, and print the
       output common-mode error (cm_err_mv, fails above 20 mV). The
       common-mode holder is trimmed by secant steps of at most 2 mV
       (``doc/failures/integrator_loop_fallback.rst``). record starts from
       its settled preamp levels as .ic, and test ramps every supply from
       zero and resets the integrators through the test logic.
     - ``int1_loop`` and ``int2_loop`` (cm_err_mv), run through
       ``scripts/loop_start.tcl``, which starts each .op from the settled
       transient and fails on a transient operating point; its stub tests in
       ``tests/run.tcl`` cover a fallback, a garbled and a missing log.
   * - R4
     - OTA1's input common mode follows the signal (0.5 to 0.7 V at
       -6 dBFS), while a bench at 0.6 V alone would not show it.
     - medium
     - OTA1 works over 0.45 to 0.75 V; int1_loop prints the worst margin over
       summing nodes at 0.5, 0.6 and 0.7 V.
     - ``int1_loop`` (pm_deg is the worst of the three).
   * - R5
     - prodtest runs in d_cosim and draws no current, so the power row leaves
       out the logic.
     - low
     - The datasheet lists the logic's power from the flow's report beside the
       transistor figure.
     - Pending with the logic flow.
   * - R6
     - The pseudo-resistor corner moves by about 1.4e4 from ss_cold to
       ff_hot, so no 1 to 100 Hz window holds.
     - high
     - The chain elements conduct a current set by a replica in the bias
       cell rather than their own leakage, so f_low spans 4.9 Hz (ss_cold)
       to 33.6 Hz (ff_hot) in the CI run of cc8e9d8. preamp_ac still sweeps
       from 1 uHz, and one period is dropped before the THD FFT.
     - ``preamp_ac`` (f_low_hz, gain_db) at every corner, ``preamp_thd``.
   * - R7
     - A start-up figure taken from the ramp's start or end could not pass,
       and one taken against the run's own final current passed a dead bias.
     - high
     - start_us runs from the end of the ramp to the last entry into +-2% of
       the current 50 us later, clamped at 0, with no figure when that current
       is under half its design value; ramp_us of 0, 1 and 1000.
     - ``bias_startup`` at 9 points.
   * - R8
     - CI time was counted without the faults and the drawn core.
     - medium
     - Faults aim at short rows; one test run is timed at ss_cold before the
       other benches.
     - CI's recorded wall time in ``doc/ci_time.rst``: one test run took
       14 min 55 s at ss_cold, and the whole run 71 minutes, over the
       30-minute aim.
   * - R9
     - OTA1's flicker noise enters unshaped; with 1 um2 input devices SNDR at
       ff_hot is 67.9 dB.
     - medium
     - OTA1 input devices of at least 16 um2, Cs1 = 1.5 pF, and the model
       takes white and 1/f densities from .noise.
     - ``cells/ota.spice`` device sizes, and model_sndr at every corner: the
       model takes OTA1's white density and 1/f coefficient from a .noise run
       of integ1 in its held integrating phase (``benches/model_ota1.sp``).
       That run gives 1.40e-10 V2 at tt and 1.68e-10 V2 at ff_hot, about
       23 and 25 uVrms over the band, over the plan's 15 uVrms, because the
       PMOS loads add their own 1/f noise. model_sndr still reads 74.49,
       75.18 and 73.69 dB at tt, ss_cold and ff_hot (``signoff sim
       signoff/channel.toml model`` at 1a4e084, ``build/m1``), and the
       stretch row's 76 dB is missed at every corner.
   * - R10
     - At f_low = 100 Hz the pseudo-resistor noise is 1.26 uV, not 0.5 uV.
     - low
     - The chains carry the input gate current, and their noise was 3.8 uV2
       a side at tt with Cin at 80 pF (noise breakdown of ``preamp_noise``
       at tt). Cin is now 120 pF a side (see
       ``doc/failures/preamp_noise.rst``).
     - ``preamp_noise`` at every corner. It is missed with fast PMOS and
       listed (``doc/crossings.rst``, Input noise).
   * - R11
     - Arithmetic slips in the power table, the gain budget and the area.
     - low
     - Power table corrected to 123 uA; up to 9 fF of layout parasitic across
       Cf allowed; the 16 pF Miller capacitor added to the area.
     - ``preamp_ac`` gain_db (on the extracted core once it is drawn).
   * - S1
     - After power-up at ss_cold the pseudo-resistors (about 800 TOhm) charge
       Cin + Cf + Cp = 23 pF, a time constant of hours, and every preamp bench
       starts from a settled operating point.
     - high
     - The inputs now settle through chains that conduct about 0.1 nA at
       ss_cold and more at the other corners, so no precharge switch is
       needed. A power-up transient from zero supply gives the time until out
       is within 10 mV and both inputs within 5 mV of their final levels.
     - ``preamp_powerup`` (start_ms, at most 1000 ms) at every corner: 196,
       574 and 82 ms at tt, ss_cold and ff_hot in the CI run of cc8e9d8.
   * - D1
     - Found while building the preamp: the thin-oxide input pair sources
       0.11 nA (tt) to 0.30 nA (ff_hot, ``op`` of ``preamp_ac``) of gate
       tunnelling current, about a
       thousand times what the planned stacks carry, so the inputs had no
       operating point, and its shot noise through 20 pF of Cin alone came to
       about 4 uVrms.
     - high
     - Bias-tracked PMOS chains, a divider that multiplies the inverting
       chain for the high-pass corner, and Cin of 120 pF.
     - ``preamp_ac``, ``preamp_noise`` and ``preamp_powerup`` at every
       corner.
   * - D2
     - Found while building the preamp: vpr sits at 16 mV at ss_cold,
       because the replica's sink xm12 drops into triode, and the replica
       carries 3.2 nA instead of about 13 nA.
     - medium
     - Not fixed. Each chain element still carries 0.13 nA against
       0.032 nA of gate current at ss_cold. Four recorded attempts either
       raised the input noise at every corner without lifting vpr or let
       the replica leave saturation at ff_hot
       (``doc/failures/bias_vpr_ss_cold.rst``). No row of the
       specification moves with it: every preamp row but preamp_noise at
       ff_hot holds at ss_cold on the extracted core.
     - ``preamp_ac``, ``preamp_noise`` and ``preamp_powerup`` at ss_cold.
   * - R12
     - The divider multiplies the mismatch of the two chain drops into the
       output offset. Twenty mismatch samples at tt put out between 27.6 mV
       below and 65.8 mV above vcm (sigma 24.1 mV), and one sample printed
       no AC figures.
     - high
     - Fixed on the schematic. The attribution (``doc/failures/preamp_offset.rst``)
       shows that the input pair dominates, because the loop's DC gain from an
       input-referred error to out is about 80, not 22. The lower eight
       elements of the inverting chain now sit in a lag well that follows ls
       at DC and x above a pole near 2 Hz, which raises the DC loop gain
       (``doc/preamp.rst``). The worst of 20 samples at tt fell from 65.1 to
       22.6 mV in a ``signoff sim`` run of the cells of d3d62bc with the lag.
       The THD deck runs at gear since (``doc/ci_time.rst``).
     - The own row preamp_offset, at most 35 mV on each of 20 samples at
       tt, with the settled start of R13, in every CI run. The lag was read
       for faults by a reviewer with only the specification and
       ``doc/preamp.rst`` (cases W1 to W5 below).
   * - R13
     - The preamp decks reached their operating point only from nodesets
       kept per corner, which a mismatch sample or an extracted netlist can
       invalidate.
     - high
     - Fixed on the schematic. The preamp decks and ``record`` start from a
       settling transient of their own, a 1 s run from zero supply with a
       grid of step corners, whose last levels become ``.nodeset`` or
       ``.ic`` (``scripts/preamp_start.tcl``,
       ``doc/failures/preamp_settled_start.rst``). Every one of 60 mismatch
       samples at the three corners and the planted fault reached its
       operating point in ``signoff sim`` runs.
     - The 20 sample runs of preamp_offset at tt and every preamp row at
       tt, ss_cold and ff_hot in each CI run, all on the merged extracted
       core since a38683d. The same 20 samples at ss_cold and ff_hot, run by
       hand on that netlist (``signoff sim signoff/channel.toml preamp_ac
       --samples 20``), each reached their operating point and read at
       most 17.26 and 20.94 mV of offset.
   * - R14
     - Input noise at ff_hot is 4.97 uVrms against 4.
     - high
     - Not fixed. Four attempts are recorded in
       ``doc/failures/preamp_noise.rst``, and the row stays on the pending
       list with its best figure until the rest of the specification is
       built.
     - ``preamp_noise`` at every corner.
   * - R15
     - The tone shifts out's DC level, and the decay leaks into the harmonic
       bins of a rectangular window.
     - medium
     - ``scripts/thd.tcl`` fits a slow polynomial jointly with the tone and
       its harmonics and removes only the polynomial
       (``doc/failures/thd_drift.rst``).
     - The THD tests in ``tests/run.tcl`` with decaying offsets and ramps,
       and ``preamp_thd`` at every corner.
   * - R16
     - A large electrode step blinds the channel for tens of milliseconds.
     - medium
     - Not fixed. The specification has no recovery row, and an
       artifact-recovery mode is work beyond it. The recovery is recorded
       at three corners (R22).
     - ``make recovery`` (R22).
   * - R17
     - The gain and upper corner depend on the electrode's series
       capacitance.
     - medium
     - Not done yet. The datasheet will state the input capacitance and give
       gain and upper corner against the electrode's series capacitance and
       resistance from a recorded sweep.
     - Pending with the datasheet.
   * - R18
     - A whole CI run took 97 minutes on 8 cores against an aim of 30 and a
       limit of 120.
     - high
     - Partly fixed. The stops of the looser settings are a NaN from the
       PSP model at a Newton iterate, which ngspice cannot leave
       (``doc/failures/xspice_trtol.rst``). test and record run at
       ``xtrtol 7`` (about half the time points) and repeat at ``xtrtol 5``
       after a stop and at the tight setting after a second one
       (``scripts/channel_tran.tcl``), and the
       THD record is half as long and runs on bench phases (R21). The
       whole CI run of 204ee0a, the first with the extracted core in every
       channel run, took 73 minutes (5a0012f on the schematic, 66). With
       the model stage, the model bench and its fault, the run of d28b71f
       took 80.6 minutes, 37 s over the 80 minutes that we keep a run
       within, because seven channel runs stopped at the fast setting and
       ran again at ``xtrtol 5`` (``doc/failures/channel_stops_advance.rst``).
       No cheaper setting that we tried runs without stops
       (``doc/ci_time.rst``).
     - CI's recorded wall time in ``doc/ci_time.rst``; listed on
       ``signoff/pending``.
   * - R19
     - The drawn core cannot pass DRC: MIM.gR of the kit's recommended rules
       fails a cell with over 174,800 um2 of MIM, and the core held about
       198,000.
     - high
     - Fixed in the schematic. Cc is 4 pF (phase margin 108.4 deg at
       ss_cold against 55), Cres is one 2.5 pF MIM unit (a MOS Cres was tried
       and leaks into out, ``doc/failures/cres_pin_order.rst``), and the lag
       well's 30 pF became 10 pF with twelve 0.2 um / 30 um elements for the
       same pole. On the cells of 3fdc1a8 noise rose at no corner (3.8043,
       3.1224 and 4.9737 uVrms against 3.8046, 3.1234 and 4.9748), but the
       worst of 20 offset samples at ff_hot read 36.31 mV against the row's
       35, because the lag well sat 14.6 mV over ls there. A gate leaker on
       wl (2 um / 20 um on vpr) brings the worst samples to 23.01, 23.87 and
       27.23 mV at tt, ss_cold and ff_hot and raises the noise by 0.0006,
       0.0002 and 0.0011 uVrms, to 3.8049, 3.1226 and 4.9748: at tt that is
       0.0003 over the lag cells of 97d1874, at ff_hot the same at four
       places (``doc/failures/offset_ff_hot.rst``). Every other preamp row
       holds at tt, ss_cold and ff_hot; THD reads -67.21, -70.41 and
       -75.04 dB (``doc/preamp.rst``; ``doc/failures/lag_well_mim.rst``,
       ``doc/failures/powerup_stop.rst``). Cin did not grow.
     - The preamp rows of ``signoff run signoff/channel.toml`` at every
       corner, on the extracted core; the DRC of the drawn core with the
       recommended rules in ``signoff run signoff/preamp_core.toml`` (0
       errors, 169,435 um2 of MIM, ``doc/layout.rst``).
   * - R20
     - A bench of its own for the model's test-mode agreement would repeat
       the nine transistor test runs, about 190 CPU minutes.
     - high
     - The test bench runs the model after its transistor run, at the same
       corner and vtest, with parameters from its own block runs
       (``scripts/model.tcl -mode test``), and prints count_diff, the
       difference of the two serial counts (``scripts/count_diff.tcl``).
       model_counts reads those very runs.
     - model_counts at every corner and vtest: at most 1 count in the CI
       run of d28b71f (127 against 128 at ss_cold, vtest 0); the count
       comparison by the count_diff cases of ``tests/run.tcl`` (counts in
       both orders, a missing, empty or garbled model count, a missing
       record).
   * - R21
     - clockgen sets half the cost of a channel run, and preamp_thd carried
       it.
     - high
     - Fixed for preamp_thd: its sampling load takes six bench phases with
       0.5 ns edges through 200 Ohm, timed from a clockgen run at tt
       (``sweeps/clockgen_timing.toml``), and clockgen left its cell list.
       record and test keep the transistor clockgen. Two clockgen designs
       with fewer events in series saved 11% and 17% of the first 20 us of
       a test run at tt (``make clockgen-speed``), under the fifth that a
       new cell had to save, so the cell kept its structure
       (``doc/failures/clockgen_edges.rst``, ``doc/ci_time.rst``).
     - ``preamp_thd``, ``record`` and ``test`` at every corner, and the
       side-by-side CPU table in ``doc/ci_time.rst``.
   * - R22
     - The lag well slows the overload recovery.
     - medium
     - Recorded, not fixed; the specification has no row. ``make recovery``
       runs a 10 mV, 1 ms electrode step at tt, ss_cold and ff_hot and
       prints the times back within 10 mV and 1 mV. On the extracted core
       with the 5 pF lag they read 44.14 and 93.19 ms at tt, 219.60 and
       454.52 ms at ss_cold, 26.27 and 36.31 ms at ff_hot; on the schematic
       with the 10 pF lag 62.35 and 104.44 ms, 365.06 and 559.13 ms, 28.64
       and 45.16 ms (step at 1 s; the deck's stop at ss_cold and the late
       start in ``doc/failures/recovery_stop.rst``).
     - ``make recovery``, with its figures in ``doc/preamp.rst``; its
       measurement script by the recovery cases of ``tests/run.tcl``.
   * - R23
     - MIM dummies and the modulator count against MIM.gR.
     - high
     - Core fixed, channel not. The drawn core with its dummies (18
       Cf-size MIM dummies round the Cf array, metal-only dummies at the
       Cin edges) holds 169,435 um2, with the lag capacitor down to one
       unit (``doc/failures/settling_extracted.rst``). The modulator adds
       12,156 from its device sizes, so the channel holds 181,591, over the
       rule for a chip; Cin cannot shrink and Cc, the lag, Cres and Cf hold
       their figures only as MIM.
     - The DRC of ``signoff run signoff/preamp_core.toml``; the MIM table
       in ``doc/preamp.rst``; mim-channel on ``signoff/pending``.
   * - R24
     - Nothing checked clockgen's timing at the corners once preamp_thd ran
       on bench phases, and a complement one stage early would leave about
       4.4 ns at ff_hot.
     - medium
     - The test runs write the six phases from 20 to 40 us and
       ``scripts/clock_timing.tcl`` prints nonoverlap_ns and p1e_advance_ns.
       The first reading found the p1e advance short: 4.83 ns at tt in a whole
       test run, 3.77 ns at ff_hot and 2.91 ns at ff_cold in the timing
       sweep. The two advance stages now carry 200 fF each in place of 75 fF,
       and the sweep reads an advance of 5.90 ns at ff_cold, 7.51 ns at ff_hot
       and 9.77 ns at tt (``doc/crossings.rst``,
       ``doc/failures/clockgen_edges.rst``).
     - The own rows clock_nonoverlap and clock_p1e_advance (at least 5 ns) on
       every test run at every corner: 7.91 and 7.55 ns at worst, both at
       ff_hot, in the CI run of d28b71f; the timing sweep at the crossings,
       outside CI; the clock cases of ``tests/run.tcl``.
   * - R25
     - The model's block runs hold switched-capacitor nodes, whose operating
       point once converged only through ngspice's transient fallback, and
       a failed model stage could void the transistor figures of a test run.
     - medium
     - Every held block run starts each .op from its own settled clocked
       transient (``spice::held_start``), and every command bench fails on
       a transient operating point. The step and comparator runs start from
       a transient of their own. density_err and the clock figures are
       printed before the model stage, which runs in the corner runs only;
       a mismatch sample's log says that it skipped the stage.
     - test_density, clock_p1e_advance and model_counts at every corner; in
       the CI run of d28b71f no log held a transient operating point, every
       corner run printed density_err before its model stage, and each
       mismatch sample's log says that it skipped the stage. The fallback
       cases of ``tests/run.tcl`` for the held start, the channel runner and
       the preamp runner.
   * - R26
     - Counted term by term, the model, the faults and the extracted core
       bring CI to about 93 minutes, and only a clockgen with fewer events
       in series would bring it to 70 to 80.
     - low
     - The two clockgen attempts saved 11% and 17% of the first 20 us of a
       test run, under the fifth that a new cell had to save, so the cell
       kept its structure (R21). The model stage adds about 70 s to each
       corner run of test, and the model bench about 95 s a corner.
     - The CPU table of each whole run in ``doc/ci_time.rst``: the run of
       d28b71f took 569 CPU minutes and 80.6 minutes on 8 cores, with about
       21 CPU minutes of model and about 50 of stopped runs. ci-time stays on
       ``signoff/pending`` while a run takes over 30 minutes.
   * - W1
     - Input noise at ff_hot is 4.97 uVrms against 4. The reviewer's kit runs
       put most of the pair's gate current in gate-drain tunnelling, which
       moves from -37 pA to +121 pA as the drain of one pair device goes from
       0.25 to 0.45 V (ff, 85 C).
     - high
     - Not fixed. The lag does not move it (4.9748 against 4.9717 uVrms). A
       drain level near the gate level, set through the cascode bias, is a
       route not yet tried; it must keep the cascode and the second stage's
       input window. The row stays on ``signoff/pending`` (R14).
     - ``preamp_noise`` at every corner.
   * - W2
     - With the electrode on inp the stage is non-inverting, and a reduced
       model gave 47.2 dB, over the row's 47.
     - high
     - No fault in the circuit. The bench returns inn through an equal
       electrode model, whose 1 nF sits in series with the inverting Cin, and
       the gain measured from the electrode source is 45.84 to 45.99 dB. The
       description in ``doc/preamp.rst`` now says so.
     - ``preamp_ac`` (gain_db) at every corner.
   * - W3
     - The description put the lag's pole at 2 mHz; 2.6 GOhm and 30 pF give
       2.0 Hz at tt (0.46 Hz at ss_cold, 3.3 Hz at ff_hot), 7 to 9 times
       under f_low, and f_low falls by about a fifth.
     - medium
     - The description and the cell's comments now give the pole and the
       fall of f_low. No peaking (0.005 dB at most below 1 kHz), and the
       ss_cold power-up read 814 ms against the own row's 1000 ms. The lag
       is now 10 pF with three times the resistance (R19), f_low 13.48 Hz
       at tt, and the ss_cold power-up reads 904.7 ms (cells of 3fdc1a8) and
       886.67 ms with the wl leaker (f_low 13.43 Hz at tt). On the
       extracted core the power-up at ss_cold took 1109 ms, and the lag
       capacitor went to 5 pF, which puts the pole near 4 Hz at tt. The
       gain then peaks 0.034 dB over its 1 kHz value at 45 Hz at tt, and
       the power-up at ss_cold reads 861.64 ms
       (``doc/failures/settling_extracted.rst``).
     - ``preamp_ac`` (f_low_hz) and ``preamp_powerup`` at every corner.
   * - W4
     - The preamp holds about 198,000 um2 of MIM, over the kit's recommended
       174,800 um2 for a chip (MIM.gR); the lag adds 20,000 um2.
     - medium
     - Fixed for the core as R19 and R23: 169,435 um2 as drawn, with its
       dummies. The channel's 181,591 stays on ``signoff/pending`` as
       mim-channel.
     - As R19 and R23.
   * - W5
     - Cc (16 pF) and Cres (10 pF) would break the 5,625 um2 limit of one
       MIM device if each were drawn as one.
     - low
     - No fault. Cc is now one 4 pF unit of 51.6 um square (2,663 um2), and
       Cres one 2.5 pF unit of 40.8 um square (1,665 um2).
     - The DRC of ``signoff run signoff/preamp_core.toml``.
