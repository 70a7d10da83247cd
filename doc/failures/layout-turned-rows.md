# Turned-over MIM rows against the dummy ring

When the bank's rows were paired around a shared top-plate strap, with every second row turned over, both banks failed met3.2 and capm.11 along the dummy ring's side columns.

The side columns' units are joined in met3 from one unit to the next. The joins were drawn from each plate's top to the tab of the unit above, which assumed that every tab lies below its plate. A turned-over unit has its tab on top, so a join ended 0.25 um short of the next unit's met3 and next to its plate.

Each join now runs from one unit's met3 edge to the next unit's, wherever their tabs are, and both decks are clean.
