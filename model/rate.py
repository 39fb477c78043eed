"""The lane's bit rate and the times that follow from it."""

BIT_RATE = 2.4e9        # bit/s
UI = 1 / BIT_RATE       # s
TCK = 4 * UI            # s, period of each of the four phase clocks
