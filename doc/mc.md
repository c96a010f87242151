# Offset over mismatch

`make mc` writes this page and its histogram with `sizing/mc_report.py`, and rewrites both on every run.

`dtcomp`'s input-referred offset at tt by the offset testbench's bisection, one fixed-seed mismatch sample a run, on the schematic until the layout exists. Run M1: make mc N=500 on commit aa9958f.

| samples | count | mean, mV | sigma, mV | abs(mean) + 3 sigma, mV |
|---|---|---|---|---|
| all samples | 500 | -0.096 | 2.159 | 6.574 |
| samples 1 to 40, as CI draws them | 40 | 0.207 | 1.875 | 5.832 |
| samples 41 to 500 | 460 | -0.122 | 2.182 | 6.668 |

The sigma of all 500 samples meets the specification's 3 mV. A sigma from 40 samples carries about 11 % standard error, so the 40 samples that CI draws may read well away from the sigma of the whole run.

![histogram of the offset](mc_offset.png)
