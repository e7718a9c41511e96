# Tuning outside hsa mode

The bias replicas were first tuned in plain ngspice decks that ran without `set ngbehavior=hsa`. In that mode the multi-finger driver (nf = 20) carried about 0.2 mA more than signoff's runs, so bleed 2 was cut off and the output common mode drifted to 1.45 V under signoff. Signoff runs ngspice in hsa mode, and a scratch folder needs a `.spiceinit` with `set ngbehavior=hsa` to match it. The replicas and the DAC units were then tuned again in hsa mode.
