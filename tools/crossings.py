# ----------------------------------------------------------------------
# crossings.py
# Shortest block benches at the corner crossings
# ----------------------------------------------------------------------
"""Runs each block's shortest bench at the crossings of benches/crossings,
the channel's benches from crossings.toml and the drawn core's own from
core_crossings.toml, one signoff sim per bench with its own output folder.
Prints one line a bench and corner with every figure and row verdict that
signoff printed. A run that fails is recorded as such; the command exits 0
either way."""

import datetime
import subprocess
import sys

CHANNEL = "benches/crossings/crossings.toml"
CORE = "benches/crossings/core_crossings.toml"
CROSSINGS = "ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow"
RUNS = (
    (CHANNEL, "startup"),
    (CHANNEL, "det"),
    (CHANNEL, "s11"),
    (CHANNEL, "amp"),
    (CHANNEL, "nep"),
    (CHANNEL, "supply"),
    (CHANNEL, "wake"),
    (CORE,    "core"),
)


def main():
    print(f"Written by tools/crossings.py (make crossings) on {datetime.date.today()}, from {CHANNEL} and {CORE}.")
    for config, bench in RUNS:
        command = ["signoff", "sim", config, bench, "--corner", CROSSINGS, "-j", "4",
                   "--out", f"build/crossings/{bench}"]
        done = subprocess.run(command, capture_output=True, text=True)
        print(f"== {bench} (exit {done.returncode}): {' '.join(command)}")
        for line in (done.stdout + done.stderr).splitlines():
            if line.startswith((bench, "row ", "SIGNOFF")):
                print(f"   {line}")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
