# Common-centroid over three rows, which the tiler does not build
dict set input_pair unit hvn_unit_3u
dict set input_pair dummy hvn_dummy_3u
dict set input_pair w 5
dict set input_pair l 3
dict set input_pair fingers 6
dict set input_pair rows {ABBA BAAB ABBA}
