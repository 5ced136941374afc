* ============================================================================
* circuit.inc  Pufref top level with every leaf's schematic
* ============================================================================
* signoff drops the copy of each leaf that its configuration supplies,
* extracted where the leaf is drawn, so one deck serves every configuration.

.include circuit/pufref.sp
.include circuit/pufref_core.sp
.include circuit/pufref_startup.sp
.include circuit/pufref_cbias.sp
.include circuit/pufref_buffer.sp
.include circuit/pufref_sinks.sp
.include circuit/pufref_testmux.sp
