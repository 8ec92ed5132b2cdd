I/Q pair: a tail of mismatch samples under 30 dB of image rejection
===================================================================

The I/Q pair is two Dayring macros with their own mismatch draws. In the
record ``iq_mismatch`` (30 fixed-seed samples at typ, ``make iq-mismatch``
on commit 7cee61c) the IRR runs from 27.64 to 54.45 dB. Samples 1 to 8,
those of row iq_irr_mismatch, give 33.06 dB at worst (sample 7), so the row
is met, but samples 14, 20 and 23 fall under 30 dB, with 29.10, 29.81 and
27.64 dB.

Cause
-----

The gain imbalance of the 30 samples has a sigma of 0.032 dB and stays
within 0.07 dB, so the phase error sets the IRR. The phase error has a
sigma of 1.97 degrees. A skew of the LO at 3.432 GHz moves the IF phase by
1.24 degrees a picosecond, so the sigma is a skew of about 1.6 ps between
the gate edges of the two paths. With phi Gaussian at that sigma and g near 1, an IRR under
30 dB needs |phi| above 3.6 degrees, which is 1.8 sigma: about 7 % of pairs,
and 3 of 30 is in line with that.

The skew most likely comes from threshold and mobility mismatch in the LO
buffer's early stages, where the devices are smallest and the edges slowest:
the input stage of ``dayring_lobias`` (nMOS 4 um, pMOS 9 um) and stages 1
and 2 of ``dayring_lochain`` (nMOS 3 and 6 um, pMOS 6 and 10 um). A delay
error there is set by the drive mismatch over a slow edge, and sigma of the
drive falls as one over the square root of the gate area. This is not yet
confirmed: a per-device study that switches the mismatch of one block at a
time was started and not completed, so no block is shown to dominate.

Fix
---

Not fixed in this landing. The direction is to find the dominant devices
with a per-block mismatch run and to upsize them: bringing the phase sigma
from 1.97 to 1.2 degrees, which puts 30 dB at 3 sigma, needs about 2.7 times
the gate area in the devices that dominate, at a cost in LO-buffer power
that the supply budget has to carry. That work goes with the on-chip
quadrature, whose LO amplifiers drive the same buffers. Until then the tail
stands in ``signoff/pending`` as iq_mismatch_tail, with its worst figure.

After band group 1
------------------

For band group 1 the chain's stages 1 to 3 were widened (stage 1 nMOS 3 to
4 um and pMOS 6 to 8 um, stage 2 6/10 to 8/14 um, stage 3 16/26 to 20/34 um)
to hold the duty at 4.488 GHz. The same 30 seeds (``make iq-mismatch`` on
commit ffc68cb) then gave a phase sigma of 1.67 degrees (1.35 ps), IRR from
29.46 to 62.11 dB, and one sample under 30 dB (sample 23, 29.46 dB), which
puts about 3 % of pairs under 30 dB. That fits the early stages being a
large part of the skew, but it is still not a per-block study, and the tail
stays in ``signoff/pending``.

With the on-chip quadrature
---------------------------

The down-converter's testbench splits each LO phase's delay into its parts,
and over 8 samples in band #3 the LO buffers skew by 1.15 ps rms. Widening the
input stage and the chain's early stages, or every stage, left that skew as it
was, while splitting every buffer transistor into two instances that draw
their own length error brought it to 0.79 ps. The skew is therefore set by
the kit's per-instance length error of the buffers' minimum-length devices
and not by their gate area, which is what the earlier direction of this note
assumed (failure note on the down-converter's image rejection over mismatch).
