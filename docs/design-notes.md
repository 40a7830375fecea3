# Design notes: failures met and their fixes

Each entry: what failed, its cause, the fix, and the run that showed it. Runs named
`signoff sim ... BENCH --corner C` are the sign-off command's simulator (not a sign-off).

## Logic

- **Done counted nine decisions in the logic bench.** Cause: the bench's monitor read the
  decision count on the same clock edge that ends the last strobe, before the count
  moved (a race in the bench, not in the logic). Fix: the monitor reads it 1 ns after
  done rises. Run: `make logic-run`, first build.
- **d_cosim saw no clock.** Cause: d_cosim maps the first node of an instance's list to
  the vector's most significant bit; the first wrapper put clk on bit 0, so the logic's
  clock was the comparator output. Fix: the wrapper's vectors read in the order of the
  SPICE lists (rtl/cictherm_sar_cosim.v says so). Run: a behavioural d_cosim deck,
  `signoff sim` at tt (code 409 for mu = 0.4 afterwards).
