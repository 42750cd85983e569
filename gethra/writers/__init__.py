"""Writers of Gethra's views: Magic .mag text, GDS (through gdstk), LEF."""
