* ============================================================================
* lists_check.inc  Generated lists present for this run
* ============================================================================
* An unset list would make its loop run no times without a word, so a run
* that no configuration handed build/lists/VIEW/lists.inc stops here.
if $?lists_view eq 0
  echo "Error: no generated lists reach this run; its configuration must include build/lists/VIEW/lists.inc"
end
