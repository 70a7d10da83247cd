# Low Q at Y and the X banks

The first revised sizing had equal banks on X and Y. Its Q at Y was about 1, the transient ran up to 22% below the pair-on zero phase, and the largest tuning step was 3.3 to 3.9%.

With Rf, the inductance seen from Y comes mainly from Rf and the capacitance at G, so C_X moved the frequency by 3% where the same capacitance at Y moved it by 21%. f then followed C_Y to the power -1/2, and the first step grew to (r^2 - 1)/62 of the range.

The X banks now carry two units per bit and X has 33 fixed units, so C_X sets most of the inductance and f follows close to 1/C. Q at Y rose to 2 to 3, the largest step fell to 2.6 to 2.7% at the slow corners, and the slow-to-fast spread at code 0 fell from 1.30 to 1.16 (exploratory AC decks with an ideal bias current).
