# Input pair of the first stage. A is the INP device (drain D1), B the INN device (drain D2).
# The top row is the first string; each string is one row of fingers between two dummies.
dict set input_pair unit hvn_unit_3u
dict set input_pair dummy hvn_dummy_3u
dict set input_pair w 5
dict set input_pair l 3
dict set input_pair fingers 6
dict set input_pair rows {ABBAAB BAABBA}
