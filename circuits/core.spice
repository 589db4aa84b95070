* Cruvel core

.include follower.spice
.include steering.spice
.include dac.spice

.subckt core inp inn bootp bootn biasp biasn nbias npre vdac master vcas b3 b2 b1 b0 out vdd vld vss

* followers
* both sink halves on in the main side, one in the dummy side
XFP inp bootp gp biasp nbias nbias vdd vss follower
XFN inn bootn gn biasn nbias vss vdd vss follower

* steering cells and pre-bias
XSW gp gn bootp bootn tail0 tail1 tail2 tail3 out vcas vld npre vss steering

* current DAC, each bit on its own cell's tail
XDAC tail0 tail1 tail2 tail3 vdac master b3 b2 b1 b0 vdd vss dac
.ends core
