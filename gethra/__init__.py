"""Gethra: a power-gated MTCMOS standard-cell library for SKY130 (sky130A)."""
LIBRARY = "gethra_mt"
