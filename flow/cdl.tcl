# The routed controller in the pin order of the kit's CDL, fill and decap cells included, so that a
# decap that the flow places leaks in the benches too.
read_db $::env(ROUTED_DB)
write_cdl -include_fillers -masters $::env(KIT_CDL) $::env(CDL_FILE)
