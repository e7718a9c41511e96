# CI time-out on a slower machine

## Failure

.ci/run in a fresh clone of f912c30 (`git clone -q . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true bash .ci/run`, eight cores) exited 2 after 66 minutes. The tests passed (122). The single mixer's configuration gave SIGNOFF PASS: its spec took 2856 s and its faults 698 s. mixer_core's gave SIGNOFF PASS too. The I/Q pair's gave SIGNOFF FAIL: 7 of 18 spec items passed, and each of the other 11 said that ngspice had not finished after 30 minutes (iq_gain at tt and on tt sample 1, iq_system at tt, iq_noise at tt). No item failed on a figure.

The same command on 2672010, whose changes since f912c30 are documents only, failed the same way on the same machine. It exited 2 after 69 minutes, with the single mixer's spec at 2968 s and its faults at 764 s (SIGNOFF PASS), mixer_core at SIGNOFF PASS, and the same 11 items of the pair timed out.

## Cause

That machine runs about three times slower per thread than the one that made the README's times. lo_drive at tt on one thread took 56 s and 40 s under /usr/bin/time, where the README gives 14 s, and the single mixer's spec took 2856 s, where the earlier fresh-clone runs took 932 s. scripts/signoff_all.sh runs the pair at niceness 19 beside the single mixer. That only fills idle cores while the single mixer's runs end within the sign-off's time-out. Here they kept all eight cores busy for about 50 minutes. The pair's ngspice runs got about 9% of a core each, and the time-out (10 minutes times the configuration's patience of 3) counts wall time.

## What was run afterwards

In the same clone, with the machine idle, `signoff run signoff/majorband_iq.toml` alone gave SIGNOFF PASS: 18 of 18 spec items in 1089 s and its fault caught in 40 s. So each configuration signs off on f912c30. Only running them side by side under the niceness scheme fails, on a machine of that speed.

## Fix

scripts/signoff_all.sh now runs the configurations one after another, each with every core, so that no ngspice run of one configuration waits behind another's. The single mixer's, the pair's and mixer_core's runs alone took 3732 s, 1129 s and 210 s on the slower machine (spec and faults of the runs above), so the whole is about 5100 s there, inside CI's two hours, but not inside the architecture's aim of 30 minutes, which the single mixer's spec check alone exceeds on that machine. The other candidate, sharing the cores between the configurations by signoff's -j, was not tried: it would save at most the idle cores of each configuration's last runs and leaves each configuration's run time a guess.

Run on the fix: .ci/run in a fresh clone of 366cc9f on the slower machine (`git clone -q . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) CI=true bash .ci/run`, eight cores) exited 0 in 4742 s. The tests and builds took about 6 minutes, the single mixer's configuration 3455 s (spec 47 of 47 in 2789 s, faults 6 of 6 in 666 s), the pair's 1160 s (spec 18 of 18 in 1115 s, fault caught in 43 s) and mixer_core's 93 s, each SIGNOFF PASS.

Open: the scheme does not fit a machine of two cores. Not run there; scaled from the eight-core run, the same work would take about four times as long, past CI's two hours. Fitting it would need the configurations' CPU time cut, which this release does not do.
