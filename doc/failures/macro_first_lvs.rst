Macro's first LVS: floating supply straps and a split LO input node
===================================================================

The first macro out of ``layout/dayring.tcl`` failed LVS against the
hierarchical netlist in three ways. Both bias stages and chains lacked VDD
(their n-wells formed nets of their own), the east decoupling column was a
separate capacitor with a floating top plate, and each buffer's MID net
(the bias stage's OUT and FB and the chain's IN) was unmatched.

Cause
-----

The via stacks from the leaves' Metal1 rails up to the TopMetal1 straps drew
TopVia1 as a 0.42 um square, which is the rule's size, but Magic writes no
TopVia1 for a ``via5`` area below 0.72 um, so the straps touched nothing
below them. The FB stub in Metal2 and the two Metal3 stubs were drawn from
the near edge of the vertical MID route instead of its far edge, so the
Metal2 stub stopped 0.05 um short of the via to Metal3. The decoupling
columns' bottom-plate bridges in Metal5 ended at the inner edge of the VSS
strap, beside their Via4 array instead of over it.

Fix
---

The shared ``stack`` procedure draws ``via5`` as a 0.72 um square with its
Metal5 and TopMetal1 pads around it, the MID stubs start at the far edge of
the vertical route, and the bottom-plate bridges reach across the VSS strap.
LVS then matched 87 devices and 12 ports.
