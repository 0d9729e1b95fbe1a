probe pair deck
xu n1 n2 n3 0 probe
xv m1 m2 m3 0 probe
.end
