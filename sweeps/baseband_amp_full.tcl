# The amplifier's full search, outside CI (make size-full): the pair's and the load's IC,
# M9's IC up into moderate inversion, the pair's share of the current and the budget from
# VDD. The other roles keep one IC each, chosen by op runs at the crossings so that every
# device keeps its headroom hot and cold at 3.0 V and 3.6 V.
template baseband_amp
roles {
    pair              {ic {0.02 0.07} length 3 finger 5}
    cascode_n         {ic 0.125 length 3 finger 5}
    load              {ic {0.632 6.32} length 5 finger 2}
    cascode_p         {ic 0.141 length 0.5 finger 5}
    m9                {ic {0.178 0.563} length 1 finger 5}
    tail_cascode      {ic 0.12 length 3 finger 5}
    reference_cascode {ic 0.125 length 3 finger 5}
    mirror_n          {ic 2 length 10 finger 0.5}
    bias_p            {ic 8 length 10 finger 0.3}
    diode_p           {ic 8 length 10 finger 0.3}
}
# The pair's current a side; M9 takes what the budget leaves after IBIAS, the pair and the
# three bias branches of 25 nA. The budget is the largest that keeps the supply current
# under 1.9 uA at every corner: M10 and M18 draw a few percent over their ratio.
split {250n 275n 300n 325n}
budget {1.825u}
ibias 100n
unit 25n
passives {cmim {w 5 l 5} rhigh {w 1 l 1} c1 1 c2 1}
wiring {o1 50f x 50f nz 100f OUT 100f}
crossings {process {ss tt ff sf fs} temp {-40 125} vdd {3.0 3.6}}
search {quietest 10 rounds 3 c3_target 390k c3_corner ss_hot_rcmax c3_bracket {0.5 2} c3_steps 8 r1_bracket {0.5 2} r1_steps 11}
# With M9 moved to IC 0.56 for the hot corners, gm9 is lower, and a 400 kHz crossing at
# ss_hot_rcmax left at most 59.6 deg at ss_hot_rcmin under the 1.5 crossing ratio at
# ff_cold_rcmax; 390 kHz keeps 60 deg and stays 8 % over the 360 kHz condition.
compare design/baseband_amp_first_cut.tcl
