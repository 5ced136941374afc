* ============================================================================
* seq_check.inc  Core-on guard at the end of one sequencing case
* ============================================================================
let check_index = length(time) - 1
let check_vref  = v(vref)[check_index]
let check_idd   = -i(vdda_src)[check_index]
.include bench/core_check.inc
if core_on = 0
  set seq_failed
end
