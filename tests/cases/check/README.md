# Checker cases (written by the project)
Results files for `tests/flow.test`, all for the `tank` rows at the `ci` corners in views tr and beh:
- `results_pass.csv`: every row present and inside its limit -> `check` exits 0.
- `results_fail.csv`: fmax_mhz at ss_hot = 2470 MHz (< 2483.5) -> exit 1.
- `results_missing.csv`: q_tank beh ff_cold removed -> exit 1 (a missing row is a failure).
- `results_malformed.csv`: a row with 7 fields -> exit 2 with the line number.
- `results_status_lies.csv`: q_tank = 3.0 while the status column says PASS -> exit 1 (the checker recomputes).
- `results_nan.csv`: fmin_mhz = nan -> exit 1.
The figures are synthetic inputs for the checker, not measurements.
