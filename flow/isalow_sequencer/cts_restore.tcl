# Clock and constraints back after the tree builder
read_sdc $::env(SEQUENCER_SDC)
