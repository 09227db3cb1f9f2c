# Decimator benches and flow

Five failures were met while the decimator's testbench and flow were built.

| Failure | Cause | Fix |
|---|---|---|
| `signoff sim` read no figure from either bench | the benches printed `decimator.failures = 0`, and signoff adds the bench name itself | bare names (`failures = 0`), as every other bench prints |
| ABC would have been given a clock period of 0 | the platform reads the synthesis period from `set clk_period X` or a literal `-period X` in the SDC, and `-period $period` matched neither | the SDC's variable is named `clk_period` |
| no slack per corner | the flow's metrics hold only the worst slack over both corners | a report hook (`benches/decimator/final_slack.tcl`) prints each corner's worst setup and hold slack, and the bench fails if their minimum differs from the flow's own worst by more than 1 ps |
| the detailed router needed four passes (Metal2 spacing errors and shorts near pins) | a core utilisation of 30 % crowded the pins; 45 % was worse | CORE_UTILIZATION 20 and PLACE_DENSITY 0.5 |
| the router's marker report was not read | its lines are indented | the parser allows leading space; `tests/test_flow_bench.py` reads a report written that way |

The flow bench's figures of the clean-clone run of commit b85d60d: period 10.417 ns, setup slack
4.906 ns, hold slack 0.156 ns, 0 markers.
