I/Q down-converter: image rejection over mismatch in band #3
============================================================

Row iqrx_irr_mismatch holds the image rejection of the down-converter to
30 dB over 8 fixed-seed mismatch samples at typ in band #3. On the drawn
leaves (merged-finger extracted netlists) the 8 samples give 29.27 to
51.05 dB, so sample 1 misses the row by 0.73 dB. The record of 30 samples on
the same seeds (``make iqrx-mismatch``, commit b67f68f) gives 27.97 to
64.16 dB with 3 samples under 30 dB (samples 1, 14 and 22) and a phase error
of 2.02 degrees one sigma. The gain imbalance stays within 0.084 dB, so the
phase error sets the image rejection, and 3.6 degrees is all of 30 dB.

Where the skew comes from
-------------------------

The down-converter's testbench reads the phase of each of the four LO phases
at the filter's outputs, at the pair's LO pins and at the ring-gate nets, so
it splits each phase's delay into the amplifier's part and the macro's LO
buffer's part (input stage, chain and gate net). Over the 8 samples of the
row (``signoff sim signoff/dayring.toml iqrx --corner typ --at flo=4.488e9
--samples 8``, commit daa2a89) the sample sigma of the delay is:

.. list-table::
   :header-rows: 1

   * - Part
     - Sigma of the delay, IP / QP / IN / QN (ps)
     - Quadrature error after it, sigma (deg)
   * - filter
     - (phase only)
     - 0.17
   * - amplifier
     - 0.37 / 0.46 / 0.51 / 0.52
     - 0.71 at the LO pins
   * - LO buffer
     - 0.97 / 1.21 / 1.47 / 0.85
     - 2.08 at the ring gates

The amplifiers stay inside their allowance of 0.9 ps, and the LO buffers,
at 1.15 ps rms, exceed theirs and dominate. At 4.488 GHz one picosecond is
1.62 degrees.

Attempts
--------

Each attempt ran the same 8 seeds at typ in band #3 with the input stage and
the chain as schematics (the other leaves extracted), against the landed
schematics on the same seeds, whose buffers gave 1.19 ps rms and 30.95 dB at
worst. The runs are ``signoff sim`` of the iqrx testbench on configurations
that point the two cells at changed copies of their schematics, on commit
daa2a89.

1. The landed design on the drawn leaves: 29.27 dB at worst (the row's
   figure above).
2. The input stage (header, pMOS and nMOS) and the chain's stages 1 and 2
   twice as wide, with twice the fingers, which halves the gate-area term of
   their threshold and mobility mismatch: buffers 1.16 ps rms, 30.32 dB at
   worst.
3. Every stage of the input stage and the chain twice as wide: buffers
   1.30 ps rms, 30.67 dB at worst. Only stages 3 to 5 twice as wide: 1.22 ps
   rms, 31.08 dB at worst.

Widening did not move the skew. The kit's mismatch model gives every
transistor instance, besides a threshold and mobility term that falls with
gate area, a length error of 2 nm one sigma (1.5 % at l = 0.13 um) and a
width error of 4 nm, both absolute, so the length term of a minimum-length
device is the same at any width and any number of fingers. With thirteen
minimum-length instances in each buffer, that term sets the skew.

4. Every transistor of the input stage and the chain split into two
   instances of half its width and fingers, the same circuit and the same
   drawn fingers, so that each half draws its own length error: buffers
   0.79 ps rms, a quadrature error of 0.95 degree one sigma at the ring
   gates, and 36.43 dB at worst over the 8 samples.

Attempt 4 confirms the cause but is not a fix. It changes only how the
model draws the length error, and whether the fingers of one drawn device
vary apart, as the flat extraction with one device a finger assumes, or
together, as the kit's model of one instance with ng fingers and the
merged-finger netlists of the sign-off assume, is not known here. The
sign-off keeps the kit's convention, which is the more pessimistic one.

Status
------

The row stays on the pending list with its figure on the drawn leaves,
29.27 dB. The fix that the attempts point to is in the macro's LO buffer:
longer channels in its minimum-length devices, whose relative length error
falls as one over the length (l = 0.2 um cuts it by a third), with the chain
resized and redrawn for the duty at 4.488 GHz and the buffer's power, which
goes with the macro and all of its rows. The same cause is the most likely
source of the pair's mismatch tail (iq_mismatch_tail) and of the LO buffer's
duty spread at slow_cold in band #3 (lobuf_band3_mismatch).
