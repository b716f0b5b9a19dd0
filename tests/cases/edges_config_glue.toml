[models]
waveform = [[0.0, 0.0], [0.42, 0.1], [0.62, 0.2], [1.0, 0.48], [1.62, 0.8], [2.3, 0.94], [3.2, 1.0]]
