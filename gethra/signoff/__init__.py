"""Sign-off runners: Magic and KLayout DRC, Magic extraction with netgen LVS, parasitic extraction.
Each Tcl or KLayout script lives beside the runner that calls it."""
