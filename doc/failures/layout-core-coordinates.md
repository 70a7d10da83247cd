# Core wires drawn in a block's coordinates

The first assembled core had capm.5 and capm.8 errors, with via3 and via2 inside a bank's MIMs, and the Y bank's top-plate drop landed 21 um left of its spine.

The core is one flat cell, and each block is drawn into it through a move (and a mirror for the lower half and banks). The wires between blocks, which use the core's own coordinates, were painted while the last block's move was still in force.

Every wire between blocks is now drawn after a reset to the core's origin, and the core is clean in Magic and in KLayout.
