# Probe lists in the macro decks

Each macro deck named its probes twice, in `.save` and again in `wrdata`, so a probe added to one list and not the
other went unnoticed until a post missed its column. We first tried `.save` with `wrdata FILE all` on a small deck
with ngspice 45. It does not write what the posts read: node vectors lose their `v()` (`clk`, `xs.n1`), currents are
named after the branch (`vs#branch` for `i(vs)`), the scale column is written twice (`time` in the first and again
among the vectors, which the wrdata reader refuses as a repeated name) and the columns come sorted by name. In the
reset pulse and setup and hold decks it would also write the 512 storage nodes that the stimulus saves.

Fix: the deck names its probes once in a control variable, saves them with `save $probes` before `run` and writes
them with `wrdata FILE $probes`. The probes of a `.dc` sweep go in `$sweep` the same way. Saves in the control block
and `.save` lines in the netlist add up, so the stimulus keeps its own `.save` of the storage nodes. The standby,
read-bitline, hold, read, reset, reset pulse, setup and hold and supply benches were each run once at one corner
before and after the change, with the extracted array, and every wrdata file and post log came out byte for byte
the same. The pattern bench at tt 1.2 V 50 MHz wrote the same 74 columns and 0 bit errors.
