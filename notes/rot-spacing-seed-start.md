# Phases bench's rotator session: seeds that started inside the rotator's own transient

The rotator session first started each seed from the no-mismatch run's voltages on a list of nodes: the
ring's, phbuf's, pr0..pr9, the line inverters' outputs and five nodes a cell. The rotator as built has more
inner nodes (the pre-inverters, the legs' switch nodes, the mux resistors' nodes, the first output
inverter), and those started at 0 V; its pr edges were also read from the seed's start, as the ring's are,
though the rotator's lag behind n0 (95 ps at ff, 127 ps at tt, 171 ps at ss) passes the half period by which
a seed leads its first n0 edge, so the first pr0 edge read was one the rotator had half made before the
start. At code 0 the worst spacing over 30 seeds read 28.0 ps at ss and 4.32 ps at ff, and the no-mismatch
run itself, read from 0.6 ns before the rotator had settled, 2.73 ps at ss and 0.25 ps at tt (`make
rot-spacing`, first run, 2026-12-24, stopped after code 0); with every node started, two seeds at ss still
read 20.0 ps and a pr period of 273 ps (a scratch run of two seeds).

Fix: the no-mismatch run of each code ends half a period before an n0 edge, placed by the ring's own
no-mismatch run (phbuf's input stage, the ring's load, is the same, and the bench checks that the edges agree
within 5 ps), and writes every node's voltage there (`wrnodev`), which starts that code's seeds; its pr
spacings are read from one period later than the ring's; and a seed's pr edges are read from a quarter
period before the edge that its first n0 edge makes.
