[models]
waveform = [[0.0, 0.0], [0.35, 0.1], [0.55, 0.2], [1.0, 0.55], [1.55, 0.8], [2.1, 0.96], [2.8, 1.0]]
