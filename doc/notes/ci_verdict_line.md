# CI read a passing verdict as a failure

The first clean-clone run of `.ci/run` ended with SIGNOFF OPEN, every failure on signoff/pending, and still exited 1. The script compared the verdict with the bare words "SIGNOFF OPEN", while signoff prints the configuration's name and a summary after them on the same line.

The script now takes a line that starts with "SIGNOFF PASS" or "SIGNOFF OPEN" followed by a space, or the bare "SIGNOFF PASS". FAIL, ERROR, PARTIAL and a missing line still fail CI.
