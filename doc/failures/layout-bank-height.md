# Taller Y bank overlapping the half's MIMs

With more units a bit in the Y banks (2, 3, 6, 12 and 24 units, drawn with --units-y), the core failed capm.2a, capm.11 and met4 spacing where the Y bank met the half's fixed MIMs, although each bank alone was clean.

The core placed both banks of a side from the X bank's extent. A Y bank with six rows is one row taller than the X bank, so its top plates reached into the gap that was kept for the X bank.

Each bank is now placed from its own extent, and the core with the larger Y banks is clean in Magic and in KLayout. Its LVS waits for a Y bank cell in the schematic.
