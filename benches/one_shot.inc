* mode pins of the logic for one-shot calibration: tracking and manual mode off, hold low
vtrack track 0 0
vmanual manual 0 0
vhold_rx hold 0 0
vperiod1 period1 0 0
vperiod0 period0 0 0
vword4 word4 0 0
vword3 word3 0 0
vword2 word2 0 0
vword1 word1 0 0
vword0 word0 0 0
