# Design notes: failures met while building the lane, each with its cause and fix

Short notes, newest last. Figures are schematic unless a note says otherwise; each names its bench.

## Channel (channel/, benches/channel_ac.sp)
- The loss network in every 2 mm segment gave about 4,700 unknowns and 0.55 ms a Newton iteration. Cause: a
  skin and dielectric ladder per segment. Fix: the loss is lumped once per three segments (6 mm); |S21| stays
  within 0.1 dB of the per-segment ladder up to 5 GHz at half the cost.
- Skin resistance from the trace perimeter alone (no return planes, no roughness) put the loss at 1 GHz at
  3.5 to 3.7 dB. Cause: the return current's loss in the planes was left out. Fix: the stripline conductor-loss
  formula (trace and both planes) with a roughness factor, 1.6 times higher.
- The skin sections' internal inductance raised Z0 to 41 to 42 ohm at 1 GHz (4.40 dB). Fix: the segment
  inductance is reduced by the internal part at 1 GHz; the delay then matches a closed-form cascade.
- A `.meas ... when` on the pulse peak failed "out of interval". Fix: `min_at`/`max_at` instead.
- Open: the loss at 1 GHz is 4.28 dB (benches/channel_ac.sp), inside the test's 4 to 6 dB band for the
  specification's "about 5 dB" but below 5 with the values thought plausible; the pulse response at the pad
  has small post-cursors (h1 about -0.5 %, h2 about +1.4 % of the swing).

## Lane bench (benches/lane.tcl)
- The lane was first closed with behavioural stand-ins of every leaf (dev/standins.spice, development only,
  never a signoff cell): zero errors in 272 bits with the channel ladder, which brought up the deck writer,
  the strobe table, the pulse run and the bit comparison before any transistor block was in.
