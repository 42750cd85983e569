"""The independent bench: re-simulates Liberty figures with code that shares nothing with
gethra.charz, gethra.ngspice or gethra.liberty (its own deck writer, waveform analysis and
Liberty reader). It reads only the project's values (gethra.tech) and paths (gethra.paths)."""
