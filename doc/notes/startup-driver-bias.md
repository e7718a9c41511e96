# Start-up waits for the driver bias

The start-up testbench (benches/startup.sp) ramps vdd from 0 V in 20 ns with every node at 0 V, the LO running and the code pins at 100000. The output common mode reaches its reference at every corner, but it takes far longer than the 35 to 40 ns that the other testbenches leave after their operating point.

| corner | vcm_error_mv | startup_settle_ns | outputs leave vdd | deepest undershoot | iref_headroom_v |
| --- | --- | --- | --- | --- | --- |
| tt | 7.8 | 176 | 114 ns | -107 mV | 0.210 |
| ss_cold | 36.6 | 333 | 211 ns | -66 mV | 0.081 |
| ff_hot | 3.0 | 124 | 83 ns | -151 mV | 0.376 |

## Cause

The driver gate bias vg_rf is charged only by the driver replica in bias_mirror (XP3, about 110 uA). vg_rf carries XCG (1.8 pF), the rf_match decoupling (2 pF) and, through the gate coils and terminations, both gate shunt capacitors (2.2 pF each) and the series ladder capacitors, so about 9 pF in all. It rises at 12 mV/ns at tt and 6 mV/ns at ss_cold. Until the drivers conduct, the quad carries no current and the outputs sit at vdd (error near +0.36 V at tt and +0.27 V at ss_cold). Bleed 2 is then cut off, so the common-mode loop is saturated. Once the drivers conduct, the loop slews vb_p2 down to between 0.5 and 0.75 V and undershoots before it settles. The quad gate bias vlo_cm follows its resistor divider with a time constant of 75 ns at tt and 90 ns at ss_cold, and keeps moving the output common mode for another 100 to 200 ns.

vb_dac is also slow (about 2.5 pF of DAC unit gates and decoupling on the 32 uA replica), but it settles before vg_rf does.

No second stable state was seen. The loop always leaves saturation once the drivers conduct.

## Fix

The figures above are from the first-cut bias. The replica bias of the corner closure feeds vg_rf from a 205 uA quad reference and a 10 um bleed-1 slice, and the quad gate divider (vlo_cm) now carries 16 uA in place of 5 uA, so its time constant with the LO coupling capacitors fell from about 80 ns to under 30 ns. The start-up bench then reads:

| corner | vcm_error_mv | startup_settle_ns | iref_headroom_v |
| --- | --- | --- | --- |
| tt | 0.47 | 107 | 1.01 |
| ss_cold | 0.10 | 122 | 0.88 |
| ff_hot | 0.45 | 92 | 1.15 |

vlo_cm is the last bias to settle within 1%, about 170 ns after the ramp at ss_cold. The calibration should therefore be enabled no earlier than 200 ns after the supply reaches its level. The figures come from `signoff sim signoff/majorband.toml startup --corner tt,ss_cold,ff_hot`.
