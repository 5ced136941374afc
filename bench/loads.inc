* ============================================================================
* loads.inc  Bias sink loads, 1.5 V through 10 kohm
* ============================================================================

* ----------------------------------------------------------------------------
* Bias sinks, 1.5 V through 10 kohm
* ----------------------------------------------------------------------------
rload0  ibias0  load0  10k
rload1  ibias1  load1  10k
rload2  ibias2  load2  10k
rload3  ibias3  load3  10k
vload0  load0   0  1.5
vload1  load1   0  1.5
vload2  load2   0  1.5
vload3  load3   0  1.5
