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

Oscillator in a small-swing mode
   In the low bands near the top of the fine-tune window, the ring left its 0.8 V swing and
   oscillated in a small-swing mode up to 5 GHz (vco bench, all corners). The tuning curve
   was then discontinuous there.

Divider edges that depend on the ratio history
   With the ratio changed on every cycle, the interval between output edges deviated from N
   input periods by up to 55 ps at typ and 101 ps at slow while every count was right (divider
   bench). In the fractional loop such an error reaches the phase detector directly.

Divider missing p0 at slow
   At slow the modulus returning through the TSPC cells and the CMOS-to-CML converter reached
   the second cell 270 ps after its track phase opened, so the first cell never swallowed a
   pulse and every ratio with p0 = 1 came out one short (divider bench, slow).

Loop integration
----------------

Operating point of the combined blocks
   The bias core, the oscillator and the divider each converge alone, but their union did not:
   Newton, gmin stepping, source stepping and the transient operating point all failed, with
   NaN in the self-heating HBTs. The loop script now computes the operating point of the bias
   core, the oscillator and the divider alone, each on ideal stimuli, and gives their inner
   nodes as .nodeset hints. Hints for div2 and the LO buffers misled the solver, because their
   levels follow the oscillator's output, so those two get none.
