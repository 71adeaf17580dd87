# Model THD at fs_hot: the held term of a moving input

## What we saw

The model bench reads the model's THD within 0.09 dB of the transistor channel at typical, 0.96 dB at slow_cold and 0.75 dB at fast_hot, but 2.07 dB low at fs_hot (-77.99 against -75.93 dBc). That is inside the specification's 3 dB, with the smallest margin of the four corners.

## Cause

The model takes the sampler's terms from a static staircase of held levels, as the held value depends on the level at the edge. A moving input adds a term that the staircase can't see. The gate falls through the follower's turn-off over a fraction of a nanosecond, and where it crosses depends on the level, so the effective sampling instant moves with the signal. At 4.9 MHz the input slews up to 6.2 mV/ns a side, and an instant that shifts with the square of the level gives a third harmonic in the held value that grows with the input frequency.

A hand run of the THD deck at fs_hot, under signoff's settings, read the nodes at every sample, and a hand run of a static staircase of 24 held levels read the same nodes. The held differential value's HD3 is -75.3 dBc with the moving input against -76.8 dBc on the staircase, while the input followers' term agrees within 1 dB (-96.5 and -95.6 dBc), and the output followers lower the total a little in both (by 0.7 and 1.2 dB). So the gap comes from the sampler's held term with a moving input. At the other corners the model bench's own comparison bounds the same effect to the 0.09 to 0.96 dB above.

## What we do

The model keeps its structure (gain, pole and signed second- and third-order terms a block) and its held terms from the staircase. Its THD is flat with input frequency apart from its poles, while the channel's grows slightly toward Nyquist at fs_hot. The datasheet says so beside the model's THD curve. A slope term in the sampler would close the gap, but it would need a frequency sweep on transistors at every corner, which belongs to a longer record and not to CI.

## Later

The model now carries a sampling instant that depends on the level, fitted from segments of the full-scale sine in the held-level block run, and fifth-order terms for each half. The problems met in that run, and how they were fixed, are in the note on the held-level block run.
