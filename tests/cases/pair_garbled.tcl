# Unbalanced brace: the file does not read as Tcl
dict set input_pair unit hvn_unit_3u
dict set input_pair rows {ABBAAB BAABBA
