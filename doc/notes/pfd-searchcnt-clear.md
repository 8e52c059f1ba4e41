# Search counter clear release

## What failed

In the search counter bench (bench/searchcnt.sp, tt, scratch run build/runs/pfd/scratch/cnt-tt)
the counter read 3 instead of 1 after 13 edges, and 0 instead of 2 after a clear and 6
edges. Bit 1 went high when clear was released, without a clock edge.

## Cause

Bit 1 is clocked by the inverted bit 0, which clear holds high. While its clock is high, a
TSPC stage is transparent: the first stage had sampled the cleared output as 0 just before
clear reached it, so the second stage discharged and the output was held low only by the
clear device itself. On release the pending toggle went straight through.

## Fix

Clear now holds the first-stage node low, with its pull-up path cut by a series PMOS, and
holds the second-stage node high, with its pull-down path cut by a series NMOS. No toggle is
pending when clear is released, and the first count is the first full rising clock edge after
release. The bench checks 13 edges (reads 01), 7 edges during clear (reads 00) and 6 edges
after it (reads 10) at tt, ss and ff.
