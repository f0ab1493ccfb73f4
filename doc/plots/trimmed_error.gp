set title sprintf("Trimmed output, 27 C, %d mismatch samples", count)
load scripts."/histogram.gp"
