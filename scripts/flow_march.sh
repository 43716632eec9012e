#!/bin/bash
# The march engine through the stock OpenROAD flow, by the sequencer's flow script (run from the project root)
exec bash "$(dirname "$0")/flow_sequencer.sh" isalow_march
