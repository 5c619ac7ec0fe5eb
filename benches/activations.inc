* ---------------------------------------------------------------------------
* activations.inc  every activation from one bench source
* ---------------------------------------------------------------------------
* The deck defines the source node act_s.

ract0  act_s act0  1k
ract1  act_s act1  1k
ract2  act_s act2  1k
ract3  act_s act3  1k
ract4  act_s act4  1k
ract5  act_s act5  1k
ract6  act_s act6  1k
ract7  act_s act7  1k
ract8  act_s act8  1k
ract9  act_s act9  1k
ract10 act_s act10 1k
ract11 act_s act11 1k
ract12 act_s act12 1k
ract13 act_s act13 1k
ract14 act_s act14 1k
ract15 act_s act15 1k
