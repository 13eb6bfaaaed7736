# logic-test stopped early under the top Makefile

Run as `make logic-test`, the recipe stopped after the first testbench that printed no FAIL line, with make reporting an error and no summary. The top Makefile runs its recipes in bash with `-eo pipefail`. `grep -c` exits with status 1 when it counts nothing, and vvp exits non-zero after `$fatal`, so either one ended the recipe. pytest and the sign-off bench call `make -f mk/logic.mk`, whose recipes run in /bin/sh without `-e`, and did not see the fault.

The counts are now taken with `grep -c ... || true`, and the compile-and-run line ends in `|| true`. The log and its END line decide the result in both shells.
