set title sprintf("Untrimmed output at the default code, 27 C, %d mismatch samples", count)
load scripts."/histogram.gp"
