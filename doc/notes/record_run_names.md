# Run names in the records

## Faults

`make signoff-record` after the clean-clone CI run of ef907a5 (2026-12-21 16:43) named the stage1 run "commit ef907a5" and the amp run "commit ef907a5 with uncommitted changes", although both ran on the same clean checkout. Later, `make datasheet` described the same sign-off run in its figure captions as having "1 of its inputs changed since" and a checkout "with uncommitted changes". Separately, doc/runs/input_step.md ended with a table of rows that held only its header.

## Causes

- The copy step named each run just before writing that run's copies. So the stage1 copies it had just written in doc/ made the checkout look changed when the amp run was named.
- `make datasheet` and `make model-cal` depended on `make layout`, which rebuilds the GDS. Magic stamps each GDS with its time, so the rebuilt file no longer matched the digest in the sign-off report. The records and the datasheet that these targets write under doc/ also counted as uncommitted changes.
- mk/record.sh copied spec/table.md whole, even for a configuration without rows (benches/input_step.toml).

## Fixes

- `nouvra/run_record.copy_runs` reads and names every run before it writes any copy. A test makes the two copies in a git checkout and fails with the old order.
- The changed-checkout mark of run_record and mk/record.sh leaves doc/ out, since no simulation reads it.
- `make model-cal` and `make datasheet` depend on the file build/layout/amp.gds, which is built only when it is missing or older than layout/amp.tcl.
- mk/record.sh writes "The run judged no rows" when the table holds only its header and rule. doc/runs/input_step.md was remade at 16:55 with the same figures.

After these fixes, the records and the datasheet written in the clean clone of 86bbe48 name their runs as "commit 86bbe48" with no changed inputs.
