# Trim correction drift over temperature

## What failed

The trim correction seen at the output is the DAC current over the output follower's gm. Over temperature at 3.3 V in the tt models it changed by +17.6% at -40 C and -12.8% at 85 C against 27 C, where the plan allows about 3%. A correction of 10 mV would then be off by 1.8 mV when cold, more than the specification's residual offset limit of 1.5 mV.

| Temperature | DAC step (uA) | Output 1/gm (ohm) | Output LSB (mV) |
|---|---|---|---|
| -40 C | 1.355 | 469 | 0.635 |
| 27 C | 1.237 | 437 | 0.541 |
| 85 C | 1.121 | 421 | 0.471 |

## Cause

In these benches trim_ref came from a V_SG/R replica (16 trim units as the diode, res_high_po resistor) and pbias from a constant-gm replica with a K = 4 nfet pair and res_high_po. The V_SG/R unit rises 9.5% at -40 C, because V_SG rises with the threshold while the poly resistor falls slightly (its temperature coefficient is positive in the kit). The output follower is a short, wide pfet (W=120 L=0.5), and with its current falling about 29% at -40 C under the constant-gm bias its gm falls about 5% instead of rising. A long-channel follower would help only partly. At 200 uA plus the DAC current, gm changes by +3.5% and -2.9% at -40 and 85 C for W=60 L=1, and by about 0.5% for W=80 L=0.75, but both need more V_SG and take the headroom of the output current source at slow_cold.

## Fix

Not fixed in this cut. The unit current should follow the output follower's gm, falling about 5% at -40 C and rising about 3% at 85 C with the present follower. That can be done in the bias block, for example by running the V_SG reference pfet at a higher current density, where the temperature coefficient of V_SG is smaller, or by combining the V_SG/R current with a fraction of the constant-gm current. The drift must be measured again with the real bias block, because these figures come from bench replicas.

Later fixed in the bias cell: the trim reference now mixes the V_SG/R current with about one third of constant-gm current, and the correction per code stays within about 1.3% from -40 to 85 C at typical (see the note on the trim unit drift).
