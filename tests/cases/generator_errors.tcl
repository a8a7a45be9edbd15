# Bad generator parameters: each must stop with an error naming the rule and value.
#            generator  parameters                      rule     value in message
expect_error mos        {type n w 1.0 l 0.40}           Gat.a3   0.40
expect_error mos        {type p w 1.0 l 0.35}           Gat.a4   0.35
expect_error mos        {type n w 0.25 l 1.0}           model    0.25
expect_error mos        {type p w 10.5 l 1.0}           model    10.5
expect_error mos        {type n w 1.0 l 12.0}           model    12.0
expect_error mos        {type n w 1.003 l 1.0}          grid     1.003
expect_error mos        {type n w 1.0 l 0.452}          grid     0.452
expect_error mos        {type q}                        usage    q
expect_error mos        {type n fingers 0}              usage    0
expect_error mos        {type n mult 1.5}               usage    1.5
expect_error mos        {type n wdith 2}                usage    wdith
expect_error guardring  {type p width 0.30}             TGO.f    0.30
expect_error guardring  {type p gap 0.40}               NW.f1    0.40
expect_error guardring  {type x}                        usage    x
expect_error guardring  {type p nwell 0 gap 0.20}       M1.e     0.20
expect_error guardring  {type p nwell 2}                usage    2
# controls: legal parameters draw
expect_ok    mos        {type n w 0.3 l 0.45}
expect_ok    mos        {type p w 10.0 l 10.0 fingers 3 mult 2}
# rppd resistor arrays (emsoma::rarray)
expect_error rarray     {w 0.45 l 10}                   Rppd.a   0.45
expect_error rarray     {w 0.5 l 0.4}                   Rppd.e   0.4
expect_error rarray     {w 0.5 l 10 space 0.35}         Sal.d    0.35
expect_error rarray     {w 0.502 l 10}                  grid     0.502
expect_error rarray     {w 0.5 l 10.001}                grid     10.001
expect_error rarray     {res {{A 0}}}                   usage    0
expect_error rarray     {res {{A 2 1.5}}}               usage    1.5
expect_error rarray     {res {{A 2} {A 4}}}             usage    A
expect_error rarray     {res {{1A 2}}}                  usage    1A
expect_error rarray     {res {}}                        usage    res
expect_error rarray     {pattern cc res {{A 3} {B 5}}}  centroid B=5
expect_error rarray     {pattern xx}                    usage    xx
expect_error rarray     {dummies 5}                     usage    5
expect_error rarray     {ring 2}                        usage    2
expect_error rarray     {lenght 10}                     usage    lenght
expect_ok    rarray     {w 0.5 l 0.5 res {{A 1}} dummies 0 ring 0}
expect_ok    rarray     {w 2.0 l 20 res {{A 3} {B 4} {C 2 3}} pattern cc dummies 2 ring 1}

# current mirrors (issue 3)
expect_error mirror     {type n l 0.40}                 Gat.a3   0.40
expect_error mirror     {type p l 0.35}                 Gat.a4   0.35
expect_error mirror     {w 0.25}                        model    0.25
expect_error mirror     {wout 10.5}                     model    10.5
expect_error mirror     {l 85}                          model    85
expect_error mirror     {l 20.005}                      grid     20.005
expect_error mirror     {w 1.003}                       grid     1.003
expect_error mirror     {kind wilson ratio {1 2}}       usage    {1 2}
expect_error mirror     {kind mirror}                   usage    mirror
expect_error mirror     {style cc units 1 ratio 1}      cc       1:1
expect_error mirror     {uf 3}                          usage    3
expect_error mirror     {ratio 0}                       usage    0
expect_error mirror     {dummies 3}                     usage    3
expect_error mirror     {gain 2}                        usage    gain
# common-centroid pairs (issue 3)
expect_error ccpair     {units 3 rows 2}                cc       3
expect_error ccpair     {n 3 units 1}                   cc       1:1:1
expect_error ccpair     {share x}                       usage    x
expect_error ccpair     {n 5}                           usage    5
expect_error ccpair     {type p l 0.35}                 Gat.a4   0.35
# controls: legal parameters draw
expect_ok    mirror     {type p kind iwilson w 1.0 l 2.0 units 2 ratio 3 style cc}
expect_ok    mirror     {type n kind cascode w 1.0 l 11.0 units 1 ratio {1 2 4} ring 0 dummies 0}
expect_ok    ccpair     {type n n 3 units 4 rows 2 share g}
# isolated-bulk NMOS option (issue 3, priority 2)
expect_error mos        {type p iso 1}                  usage    p
expect_error mos        {type n tap 0 iso 1}            usage    0
expect_error mos        {type n iso 2}                  usage    2
expect_ok    mos        {type n w 1.0 l 0.45 iso 1}
# unit-array engine options (issue 5): isolated p-well, flipped units, bare columns, rail dummies
set ma {type n w 2.0 l 20.0 uf 1 dummies 1 ring 1 rail B bulk B ports {D1 D2 G S B}
        rows {{{dev M1 d D1 g G s S flip 1} {dev M2 d D2 g G s S}}}}
expect_error mosarray   [dict merge $ma {type p}  {iso 1 iso_net NW}]  usage    p
expect_error mosarray   [dict merge $ma {ring 0 iso 1 iso_net NW}]     usage    ring
expect_error mosarray   [dict merge $ma {iso 1 iso_net 1W}]            usage    1W
expect_error mosarray   [dict merge $ma {iso 2}]                       usage    2
expect_error mosarray   [dict merge $ma {dstyle wall}]                 usage    wall
expect_error mosarray   [dict merge $ma {bare 3}]                      usage    3
expect_error mosarray   [dict merge $ma {uf 2}]                        usage    flip
expect_error mosarray   [dict merge $ma {rows {{{dev M1 d D1 g G s S flip x}}}}] usage x
expect_ok    mosarray   [dict merge $ma {iso 1 iso_net NW dstyle rail bare 1}]
# track orders (column tracks down from the diffusion, gate tracks up; '-' an empty track)
expect_error mosarray   [dict merge $ma {track_order {D1 1X}}]         usage    1X
expect_error mosarray   [dict merge $ma {gtrack_order {G - G}}]        usage    G
expect_ok    mosarray   [dict merge $ma {track_order {S - D2 D1} gtrack_order {G -}}]
