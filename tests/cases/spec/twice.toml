[[spec]]
name = "snr"
min = 72

[[spec]]
name = "snr"
min = 70
