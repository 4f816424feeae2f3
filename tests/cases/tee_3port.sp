resistive tee with an rc shunt leg, three 51 ohm ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 51
v2 p2 0 dc 0 ac 1 portnum 2 z0 51
v3 p3 0 dc 0 ac 1 portnum 3 z0 51
r1 p1 mid 10
r2 p2 mid 20
r3 p3 mid 30
r0 mid 0 100
c0 mid 0 2p

.control
set filetype=ascii
sp lin 10 1e8 1e9
write tee_3port.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc

.end
