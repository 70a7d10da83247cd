* LUCAI resonator core
.subckt lucai_core VDD VSS PB NB EN B0 B1 B2 B3 B4 XP XN

* RESONATOR HALVES
xhalfp VDD VSS PB NB PT XP YP lucai_half
xhalfn VDD VSS PB NB PT XN YN lucai_half

* NEGATIVE CONDUCTANCE
xpair XP XN VSS VDD NB EN PT lucai_pair

* TUNING BANKS
xbankxp XP VSS B0 B1 B2 B3 B4 lucai_bank
xbankxn XN VSS B0 B1 B2 B3 B4 lucai_bank
xbankyp YP VSS B0 B1 B2 B3 B4 lucai_bank
xbankyn YN VSS B0 B1 B2 B3 B4 lucai_bank
.ends lucai_core
