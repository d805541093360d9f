Design failures
===============

Each failure met while the blocks were designed and the loop was closed, with its cause and fix.
Figures name the bench and corner that showed them. All come from schematic netlists.

Blocks
------

Bias core stuck with its cascodes off
   The first start-up circuit sensed the core through a plain mirror device. A state with the
   core's cascodes shut read as running, so the core stayed at zero current. The sense path now
   goes through a cascode gated like the mirror cascodes, and the bias bench starts from a
   supply ramp at every corner.

Lost pump charge on short PFD pulses
   With the reset delay of a single gate the up and dn pulses were about 470 ps wide. The
   level shifters of the pump, hv NMOS driven from 1.2 V, need about 0.8 ns at typ and 1.1 ns
   at slow before the delivered charge grows linearly with pulse width, so short pulses were
   lost and the gain near lock doubled at slow. A kit delay cell in the reset path gives 0.58 to
   1.12 ns pulses (pfd bench). The cost is a pump on-time of 5 to 7% of the cycle.

DTC plates left charged by the code switches
   A switched capacitor whose NMOS switch opened kept -40 to -130 mV on its floating plate,
   which moved the next edge by up to 2.7 ps depending on the code history and failed the
   code-step check. Every plate is now held at vss while the DTC input is low, and the slope
   node is reset by a latch as soon as the output trips, so the code can change at any time
   after the output edge.

DTC transfer bent by a slow threshold
   A small sense inverter on the slow ramp gave a nonlinearity fundamental of 4.6 ps at typ.
   A 16/16 um sense inverter and 1 um unit switches bring it to 1.15 ps (dtc bench, typ).

Divider operating point with self-heating
   With the kit's self-heating on, the divider's HBTs drove the operating point to NaN. Every
   npn13G2 of the divider carries selft=0, about 0.1 mW a device.

Fine tune late, steep and collapsing in the low bands
   The first ring had one 1 um by 1 um lv NMOS active resistor a cell with its gate on vctrl,
   the same in every band. It conducts at the output crossing only once vctrl passes the output
   common mode plus its threshold, about 1.8 V at typ, so the vco bench at typ read a flat tune
   below 1.75 V and 640 MHz/V near 2.1 V in band 8 (1698 to 1860 MHz from 1.53 to 2.13 V). In
   bands 0 to 5 it cancelled the latch before the pump ceiling, and the ring dropped into a
   small-swing mode (3.6 GHz and 0.21 V at typ, 5 GHz and 0.15 V at fast), where the band choice
   at fast then landed. The tune is now split in two. A device whose gate is a copy of vctrl
   raised by a PMOS follower covers the low half of the window, and its gate is clamped near
   vring + 0.45 V. A degenerated device on vctrl itself covers the high half. Both have legs
   switched with band1 to band3.

Fine-tune gain falling with the band
   With the two devices the same in every band, sweeps of the schematic at typ with the vco
   bench's stimulus were linear within a band, but the gain fell from about 250 MHz/V in band 0
   to 80 MHz/V in band 5 and 70 MHz/V in band 10 (69 MHz over the window against an 84 MHz band
   step), because the latch of a band with more tail current needs more conductance to move.
   Legs binary-weighted with all four band bits, 8, 4, 2 and 1 fifths of the base devices,
   overshot: band 10 left its full swing at 1.8 V (3.5 GHz, 0.48 V). Legs on band2 and band3
   alone left band 3 at 85 to 130 MHz/V and 7 MHz of overlap with band 4. The legs now follow
   band1 to band3 with caps near 20, 30 and 40 uS set by rppd degeneration.

Ring slowed by its fine-tune legs
   Legs built from long devices and long resistors (about 8 um2 of gate a cell) loaded each
   ring node with tens of fF, and band 15 fell to 2000 to 2200 MHz at typ, too low to keep 20%
   above 1900 MHz at slow. The leg devices are now 0.15 um wide and at most 1.5 um long, and
   the base tail leg has 15 units rather than 14.

Ring that never powered down
   After ring_en fell, vring rose to about 2.0 V within 30 ns at typ and slow (reset bench),
   because the pass device's gate floated with its amplifier unbiased, while vbp was pulled to
   vss, so the lv loads and latch saw about 2.0 V from gate to source. In reset a level-shifted
   copy of en now pulls the pass device's gate to avdd, vbp is tied to vring, and vring is
   pulled to vss within about 0.1 us, as fast as the pump empties vctrl. The filtered references
   stay charged in reset, so vring is back within a few reference cycles of ring_en.

Reset bench without an operating point at fast
   The first reset bench borrowed the loop bench's operating-point hints, which did not converge
   at fast. It is now a plain deck with the bias block, oscillator, pump and filter as
   transistors and the control lines driven through kit inverters.

Divider edges that depend on the ratio history
   With the ratio changed on every cycle, the interval between output edges deviated from N
   input periods by up to 55 ps at typ and 101 ps at slow while every count was right (divider
   bench). Tracing each edge back through the chain put 65 ps of it in the AC-coupled converter
   that clocks the first TSPC cell. The output is now retimed by a kit flip-flop clocked from
   the second CML cell through a DC-coupled converter, and the spread is 0.22 ps at typ, 0.35 ps
   at slow and 0.19 ps at fast.

Divider missing p0 at slow
   At slow the modulus returning through the TSPC cells and the CMOS-to-CML converter reached
   the second cell 270 ps after its track phase opened, so the first cell never swallowed a
   pulse and every ratio with p0 = 1 came out one short (divider bench, slow). Both hv gates
   of the converter are now driven by 2u/1u inverters, and every ratio counts at all three
   corners.

Loop integration
----------------

Operating point of the combined blocks
   The bias core, the oscillator and the divider each converge alone, but their union did not:
   Newton, gmin stepping, source stepping and the transient operating point all failed, with
   NaN in the self-heating HBTs. The loop script now computes the operating point of the bias
   core, the oscillator and the divider alone, each on ideal stimuli, and gives their inner
   nodes as .nodeset hints. Hints for div2 and the LO buffers misled the solver, because their
   levels follow the oscillator's output, so those two get none.

Transistor loop too slow to settle
   One step of the whole loop on transistors costs about 32 ms of CPU with 4.2 Newton
   iterations a step (60 ns run at typ), so the 4 us settling run would take about three hours
   a corner. The loop bench uses the specification's two-run form instead: a settling run with
   a behavioural oscillator and divider fitted at the corner, and ten reference cycles on
   transistors.

Two Icarus simulations in one process
   The logic and the behavioural divider were first two d_cosim instances. Icarus runs one
   simulation a process, so the second failed and ngspice crashed. Both now sit in one
   wrapper under a single d_cosim instance.

Reset pulse at time zero
   The bench's preset start cleared the logic with a reset that began at time zero, where the
   flip-flops could miss the edge, so every output stayed unknown and the behavioural divider
   never fired. The pulse now runs from 1 to 2 ps.

Ratio 24 after reset
   The modulus register reset to p = 8, so the first cycle after a preset start divided by 24
   and turned a 1 ns phase step into 2.7 ns. p is now formed from a registered carry after the
   register, so it leaves reset at the preset ratio with the same edge timing. The alignment
   test and the d_cosim smoke test expect the new reset value.

Lost falling edge in the behavioural divider
   The model dropped its output at half the current ratio, so a cycle of 28 followed by one of
   27 never fell and lost the next rising edge. It now falls at a fixed count.

Breakpoints of the behavioural oscillator
   Every oscillator edge and its measurement ramp forced the simulator to a breakpoint, about 11
   steps an oscillator cycle. The oscillator now runs at half frequency with one event a period,
   frequency error is taken from the DTC edges, and the reference spur from the 64 MHz part of
   vctrl through the measured gain.

Floating pump enable in the settling run
   The driver list of the settling run skipped every code whose name began with p, which
   took pump_en with p3 to p0. The enable floated at 0.54 V, the pump hardly acted, and vctrl
   froze 1 ns away from lock. The list now names the skipped codes.

Characterisation
----------------

Tuning curves drifting after a band change
   The first characterisation stepped vctrl through each band after 4 ns at the foot. The ring
   kept drifting for tens of nanoseconds after every band change, because its cascode bias is
   a large gate load on a 50 uA diode, and band 9 rose from 1730 to 1880 MHz at a fixed vctrl
   (charac bench, typ). Each band now starts with 6 ns at the foot and ends with a return to
   it, and the drift between the two is removed from every level.

Ring stopped in a low band
   With odd bands swept down the window, band 7 started at the top in the small-swing mode and
   stopped oscillating on the way down, because lowering vctrl does not restart a ring (charac
   bench, typ). Every band now climbs from the foot, with a current kick on one ring node at
   the start of the band.

Supply pushing read as zero
   The four pushing runs chose their rail by comparing the run's name in the deck's control
   block, and every comparison held, so all four ran at the same supplies and both pushing
   figures were zero (charac bench, typ). The runs are now numbered and each rail is computed
   from the number.

Pump pulses that never came
   The up and dn waveforms were built from ngspice's vector(), which counts up from zero rather
   than filling with zeros, so both inputs sat high from the start and no pulse reached the
   pump (charac bench, typ). The waveforms now start from zero times the vector.

Sampler runs in gmin stepping
   With the pump as the PFD's load, every bisection run of the sampler spent most of its time
   finding the operating point, and the PFD deck took 5 minutes (charac bench, typ). Starting
   from zero instead moved the sampler's decision by 75 ps, because the trim delay lines were
   still charging. The pump is replaced by its input gates, which is all that up and dn drive,
   and each run keeps its operating point.

Divider latency guessed at a low frequency
   The divider's output phase repeats every input period, so the launching edge was first named
   by a second run at 0.4 GHz. The latency there was 2090 ps against 1131 ps at 1736.6 MHz, and
   the guess was two periods out (charac bench, typ). Each output edge is now traced back
   through the retiming clock and both CML cells to its launching edge.

Divider operating point at slow
   At slow the divider's operating point failed in every form tried (Newton, gmin and source
   stepping), and it failed or converged depending on whether a rail was a plain or a
   piecewise-linear source (charac bench, slow). The divider deck now ramps its rails up from
   zero and starts with uic, and measures only edges after 20 ns.
