// Decimation and cutoffs of the health test: placeholder values for H = 0.2 a test sample
// (architecture's entropy budget: RCT 101, APT 941 of 1024), until model/claim.tcl writes this file.
`define HT_K          100
`define HT_RCT_CUTOFF 101
`define HT_APT_WINDOW 1024
`define HT_APT_CUTOFF 941
