# Detector current lifting TG off its start value

With the detector's tail raised to one unit, TG sat at 1.44 V before EN in the margin bench at ss_hot (seed 1) instead of on NB at 0.70 V. The start burst then latched the pair.

With EN low MPR ties TG to NB. MPR is a 1 um by 0.15 um nfet whose source sits at NB, so body effect leaves it little overdrive, and the detector, which saw no swing, drove its whole upward current into TG through MPO. The margin bench holds EN of the control low in its AC runs, so the pair's conductance would also have been measured at this false start value.

We added ME, which switches the detector's tail with EN. With EN low no current flows in the detector and nothing pulls TG off NB, and TG before EN now sits within 3 mV of NB in the same deck (seeds 1, 3, 5, 8, 19 and 37).

ME has a cost in the margin bench, whose AC runs hold EN of the control low. With the detector off the rectifier devices are cut off and load Y less than in the transient, so the pair-on zero phase at the settled tail rose by 0.7 to 1.2% at ff_cold, and the transient at code 31 fell to 2.57% below it. The bench was at fault there: it now raises the control's EN for the AC runs at the settled tail, with TG still held, and ME stays in the circuit.
