# Y bank port lines through the X bank

After the X banks grew to twice the units per bit, the core's LVS merged most of the bank bits together (14 MIM groups against 24) and KLayout found m2.7 holes along the outer edge of the banks.

Both banks of a side are placed with their top plates facing the half, so their outer edges no longer lined up. The Y bank's B and VSS lines, which run from its outer edge to the core's net column, crossed the taller X bank and touched its met2 bit tracks.

The bank now takes a depth for its port lines, and the core lowers the shorter bank's lines to the taller bank's, so the lines of both banks share one set of heights beyond both arrays. The core's LVS matches again.
