clockgen with fewer edges in series
===================================

Symptom
-------
Two redesigns of clockgen saved 11% and 17% of the CPU time of the test deck's
first 20 us at tt, against the fifth that would justify a new cell
(``make clockgen-speed``, ``doc/ci_time.rst``). Accepted time points fell
only 4% and 12%.

The timing row that came with them showed a second problem, in the cell
that is kept. Taken strictly, p1e's advance over p1 is under 5 ns at tt and at
every fast corner (table in ``doc/crossings.rst``). It is 4.79 ns at tt, 3.77 ns
at ff_hot and 2.91 ns at ff_cold. The whole test bench at tt, vtest = 0 V, read
the same from its own phases (``signoff sim signoff/channel.toml test --corner
tt --samples 0 --at vtest=0.0 -j 1 --out build/test_tt`` at 88fe7b9):
nonoverlap_ns = 10.133 and p1e_advance_ns = 4.833, with density_err = 0.

Cause
-----
No census of time points was made for the attempts, so this is our reading.
The bursts of time points after each clock edge are not set by the sharp
edges alone. The delay lines must ramp for 20 to 40 ns after every clock edge
to give 5 ns of gap and advance at ff_cold, and the slow ramps through the
inverters that follow them cost points all the way. The comparator's latch and
the DAC switching stay as they were. Fewer transistors take only a few
percent off each time point, since clockgen holds 50 of the channel's roughly
330 PSP devices.

In attempt 1 the phase driver sits on the slow delay node, so the phase
itself has a slow, ramp-limited edge with crowbar current in the big driver.
Attempt 2 removes three of the six slow stages, but its NAND stages must be weaker (L = 2 um) to keep the same
gap, so each ramp lasts longer.

The old cell's advance is two delay stages on 75 fF plus a squarer, which gives
about 4 ns at ff_hot as its comment says. Nothing held it to 5 ns before this
row, and at the fast corners it stays under.

Fix
---
cells/clockgen.spice keeps the structure of ae3aec1, and both attempts are
kept in history (64c2b44 and 6d236a6). The two advance stages (d3 and e2) now
carry 200 fF each (11.5 um square) in place of 75 fF, which costs 167 um2 of
MIM. The timing sweep then reads an advance of 5.90 ns at ff_cold, 7.51 ns at
ff_hot and 9.77 ns at tt, and the gaps do not move (second table in
``doc/crossings.rst``). The rows clock_nonoverlap and clock_p1e_advance read the
phases of every locked test run.

Attempt 2 holds both rows at every corner. Its cell was run through the same
sweep as the table in ``doc/crossings.rst`` (the deck of 3bcc99b with the cell
of 6d236a6, one ``signoff sim sweeps/clockgen_timing.toml clockgen_timing
--corner C --samples 0 -j 1`` a corner):

============  ===========  ===========  =========
Corner        p1 to p2     p2 to p1     p1e advance
              (ns)         (ns)         (ns)
============  ===========  ===========  =========
tt            9.61         9.85         11.13
ss_cold       12.28        12.67        15.37
ff_hot        8.88         9.13         9.00
ss_hot        17.66        17.91        20.16
ff_cold       5.68         5.90         6.50
ff_hot_low    10.98        11.26        11.16
ss_cold_high  8.69         8.89         11.07
ss_cold_bcs   10.26        10.70        12.64
ff_hot_wcs    10.55        10.79        10.82
sf_hot_low    13.85        14.07        14.58
fs_hot_low    13.87        14.14        15.47
sf_cold_high  7.02         7.23         8.44
fs_cold_high  6.96         7.18         8.55
============  ===========  ===========  =========

So attempt 2 would close the advance and save 17% of a test run, but it has not
been run through a whole test or record bench.
