* hvn_unit_3u written as if it were a tie piece
.subckt hvn_unit_3u D G S B
.ends
