# Test cases

Every file here is generated from hand-picked register patterns, in the format of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames` set. `python3 tests/make_cases.py` writes the DC bench cases, and `python3 tests/make_bench_cases.py` writes the metastable run folders (metastable_*) and the forced-NCE runs (forced_nce*.txt), and `python3 tests/make_kick_cases.py` writes the comparator_kick runs in kick/. The test suite checks that the files match the scripts' output, so change a script and rerun it rather than editing a file.
