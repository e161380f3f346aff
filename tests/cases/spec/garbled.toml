[[spec]]
name = "snr"
min = 72
[[spec
