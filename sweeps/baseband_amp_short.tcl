# The amplifier's short search, run in CI (make size): four points of the full search's
# grid around its choice, at its split, one phase-2 round. Its chosen design source must
# be the committed design/baseband_amp.tcl.
template baseband_amp
roles {
    pair              {ic {0.02 0.07} length 3 finger 5}
    cascode_n         {ic 0.375 length 3 finger 5}
    load              {ic 2 length 5 finger 2}
    cascode_p         {ic 0.065 length 0.5 finger 5}
    m9                {ic {0.126 0.4} length 1 finger 5}
    tail_cascode      {ic 0.26 length 3 finger 5}
    reference_cascode {ic 0.25 length 3 finger 5}
    mirror_n          {ic 1 length 10 finger 1}
    mirror_p          {ic 8 length 10 finger 0.3}
}
split {325n}
budget {1.825u}
ibias 100n
unit 25n
passives {cmim {w 5 l 5} rhigh {w 1 l 2.5} c1 1 c2 1}
search {quietest 4 rounds 1 c3_target 400k c3_corner ss_hot_rcmax c3_bracket {0.5 2} c3_steps 8 r1_bracket {0.5 2} r1_steps 8}
