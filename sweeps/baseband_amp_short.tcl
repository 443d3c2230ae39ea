# The amplifier's short search, run in CI (make size): four points of the full search's
# grid around its choice, at its split and load, one phase-2 round. Its chosen design source
# must be the committed design/baseband_amp.tcl.
template baseband_amp
roles {
    pair              {ic {0.02 0.07} length 3 finger 5}
    cascode_n         {ic 0.125 length 3 finger 5}
    load              {ic 2 length 5 finger 2}
    cascode_p         {ic 0.141 length 0.5 finger 5}
    m9                {ic {0.178 0.563} length 1 finger 5}
    tail_cascode      {ic 0.12 length 3 finger 5}
    reference_cascode {ic 0.125 length 3 finger 5}
    mirror_n          {ic 2 length 10 finger 0.5}
    bias_p            {ic 8 length 10 finger 0.3}
    diode_p           {ic 8 length 10 finger 0.3}
}
split {250n}
budget {1.825u}
ibias 100n
unit 25n
passives {cmim {w 5 l 5} rhigh {w 1 l 1} c1 1 c2 1}
wiring {o1 50f x 50f nz 100f OUT 100f}
crossings {process {ss tt ff sf fs} temp {-40 125} vdd {3.0 3.6}}
search {quietest 4 rounds 1 c3_target 390k c3_corner ss_hot_rcmax c3_bracket {0.5 2} c3_steps 8 r1_bracket {0.5 2} r1_steps 11}
