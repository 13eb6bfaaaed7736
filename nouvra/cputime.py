# ------------------------------------------------------------------------------
# cputime.py      CPU time of each bench at tt
# ------------------------------------------------------------------------------

import resource
import subprocess
import sys
import time
import tomllib

CORNERS = 4


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    config = argv[0] if argv else "signoff/stage1.toml"
    with open(config, "rb") as stream:
        benches = [entry["name"] for entry in tomllib.load(stream).get("bench", [])]
    total, failed = 0.0, []
    print(f"# written by make cputime (nouvra/cputime.py): signoff sim at tt, one sample, {config}")
    print(f"{'bench':<14} {'cpu_s':>9} {'wall_s':>9}")
    for name in benches:
        before, start = children_cpu(), time.monotonic()
        done = subprocess.run(["signoff", "sim", config, name, "--corner", "tt", "--samples", "0",
                               "--out", f"build/cputime/{name}"],
                              capture_output=True, text=True)
        cpu, wall = children_cpu() - before, time.monotonic() - start
        total += cpu
        if done.returncode:
            failed.append(name)
        print(f"{name:<14} {cpu:9.1f} {wall:9.1f}" + "  (a row missed or the run failed)" * bool(done.returncode))
    print(f"{'total at tt':<14} {total:9.1f}")
    print(f"all {CORNERS} corners on two cores, estimated: {total * CORNERS / 2 / 60:.0f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
