# Gain trim: what it costs every transient

## What was seen
With the gain trim in, the channel holds 410 transistors, of which the gain
trim has 187 (144 nfets, 43 pfets): two binary DACs of 63 unit mirrors each,
their steering switches, the sense pair, its loads and the bit drivers. Every
transient of the whole channel pays for them at every Newton iteration, even
where the gain code never changes. The THD run at typical in R6 took 57,894
timepoints and 191,802 iterations, and of its 981 s of analysis time (wall
time, with 16 runs sharing 8 cores) 712 s went to loading the devices, 116 s
to factoring and 44 s to solving. With device loading about 72% of the time
and the gain trim about 46% of the transistors, the gain trim takes about a
third of every transient, if every transistor costs the same. R6's
specification stage took 3,444 s and its faults 1,304 s, where the CI run
before the gain trim took 628 s and 358 s (design review, section Runs).

## What was tried
- KLU in place of the sparse solver: THD at typical with a 2 ns step, 155.5 s
  of analysis against 156.4 s without it, three runs at once (scratch runs of
  the deck that `signoff sim signoff/hortrack.toml thd --corner typical`
  wrote, on commit dcf9a0b). Factor and solve are a sixth of the time, so the
  solver can give little.
- `bypass=1`: it moved THD by about 2 dB in a scratch run on the commit that
  brought the gain trim, so it was dropped.
- A larger maximum step in the THD deck (the same scratch runs): 1 ns and
  2 ns gave 21% and 31% fewer timepoints than 0.5 ns, and THD at typical read
  -72.894 dBc at both against -72.915 dBc. It was not taken: every THD figure of the release would move,
  and the step stays the one the deck was written with.
- Each bit's units merged into one device with `mult` equal to its unit
  count, in a scratch run on the commit that brought the gain trim: a THD run
  about 40% shorter, with THD within 0.02 dB. The kit scales
  every mismatch term by 1/sqrt(l w mult), so the bit currents would keep
  their spread, but each unit would lose its own device and its own draw,
  which the step rows are built on and the project's drawing rules ask for.
  Not done.

## What was done
Nothing in the gain trim. The CI run was kept within its time by running the
model bench's transistor THD runs beside its block runs and by giving signoff
twice the cores (note on the CI time-out). The whole CI still takes about 80
minutes on 8 cores, over the 45 the project aims at.

## Later

The bits were merged after all, each bit one device with `mult`: a bit's units always switch together, so one device with the spread of their sum is the right model of it, and the step rows still see every bit's own draw. The per-bench cost before and after is in the note on the simulation cost.
