* LUCAI resonator core
.subckt lucai_core VDD VSS PB NB EN TG B0 B1 B2 B3 B4 XP XN YP YN

* RESONATOR HALVES
xhalfp VDD VSS PB NB PT XP YP lucai_half
xhalfn VDD VSS PB NB PT XN YN lucai_half

* NEGATIVE CONDUCTANCE ON Y
xpair YP YN VSS VDD TG EN PT lucai_pair

* TUNING BANKS
* X carries twice the units per bit of Y, because its capacitance sets only part of the inductance.
xbankxp XP VSS B0 B1 B2 B3 B4 lucai_bankx
xbankxn XN VSS B0 B1 B2 B3 B4 lucai_bankx
xbankyp YP VSS B0 B1 B2 B3 B4 lucai_bank
xbankyn YN VSS B0 B1 B2 B3 B4 lucai_bank
.ends lucai_core
