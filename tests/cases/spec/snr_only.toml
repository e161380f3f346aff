[[spec]]
name = "snr"
min = 72
