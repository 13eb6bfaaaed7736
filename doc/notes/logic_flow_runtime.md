# CPU time of the calibration logic flow

The first run of `flow/cal_flow.sh` took 532 CPU seconds (5 min 52 s on two cores), against a budget of 5 CPU minutes. Global routing took 185 CPU seconds and detailed routing 268, every other step less than 10.

## Cause

Pin access runs twice, once in global routing and again in the detailed router, and took about 175 CPU seconds each time. It analyses every cell type in each of the two row orientations (124 unique instances for 62 types). Timed alone on the placed design, one type costs about 1 CPU second for most combinational cells, 16 to 18 for each flip-flop type and 34 for the full adder fa_1. The resizer had added dfrtp_2 and dfrtp_4 during timing-driven placement, to meet slew and capacitance limits at the slow corner, so five flip-flop types were analysed where the netlist needs three.

## Fix

The following table lists the steps taken, with the CPU seconds of global routing, of detailed routing and of the whole script.

| Configuration | Global route | Detailed route | Whole run |
|---|---|---|---|
| First run, default synthesis | 185 | 268 | 532 |
| Router reuses the access points, area-oriented ABC script (47 cell types) | 157 | 97 | 353 |
| The same without the platform's adder mapping | 126 | 215 | 431 |
| Adder mapping kept, cells padded by two sites in global and one in detailed placement | 140 | 69 | 306 |
| Flip-flops held at drive 1 | 111 | 58 | 254 |

The detailed router takes the access points that global routing stored in the database (`-no_pin_access` in DETAILED_ROUTE_ARGS), and it still checks every shape it draws. Without the adder mapping the netlist grew from 718 to 799 cells, pin access fell to 117 CPU seconds, but detailed routing started from 298 violations and needed 214 CPU seconds, and 224 with padded cells, so the mapping stays. With the padding the first routing pass left 127 violations in place of 177. Holding the flip-flops at drive 1 (DONT_USE_CELLS) makes the resizer buffer their loads, which removes two flip-flop types from pin access. The metric reports and the GDS merge of the flow are left out as well.

The last configuration is the one in the script. Two runs on 2026-12-21 gave the same DEF and netlist, no routing violations, a worst slack of 0.419 ns at the slow corner and 0.158 ns at the fast corner, and 254 and 244 CPU seconds with other simulations sharing the machine.
