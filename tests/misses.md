# Listed misses

Test cases that fail and stay in the suite, marked xfail so that they do not fail CI. `make test` prints them (pytest -rxX).

| Case | Why it fails |
|---|---|
| tests/test_bias_ctrl.py::test_single_unit_replica_cycles_at_ss_cold[0.55] | Written for the 5 fF fine pump on 2 pF, with which a one-unit replica (121 us at ss_cold) cycled through the coarse gear. With the fine pump at 25 fF up and 10 fF down on 3.8 pF the loop misses its band without a coarse step in the window, so the assertion on the coarse step fails. |
| tests/test_bias_ctrl.py::test_single_unit_replica_cycles_at_ss_cold[0.72] | Same case at VB0 = 0.72 VDD, failing the same assertion. |
