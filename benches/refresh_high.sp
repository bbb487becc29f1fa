* Erdo refresh from Ch at VDD: held VREF and wake from a power-down release with Ch at VDD

.param start_level=1
.include erdo_bench.inc
.include refresh_run.inc
.end
