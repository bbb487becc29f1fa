* Erdo refresh: held VREF and wake from a release with Ch at 0 V, then from a release just after an edge

.param start_level=0
.include erdo_bench.inc
.include refresh_run.inc
.end
