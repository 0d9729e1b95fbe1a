probe deck
xu n1 n2 n3 0 probe
xshort n1 n2 probe
.end
