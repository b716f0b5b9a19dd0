[models]
waveform = [[0.0, 0.0], [0.4, 0.1], [0.6, 0.2], [1.0, 0.5], [1.6, 0.8], [2.2, 0.95], [3.0, 1.0]]
