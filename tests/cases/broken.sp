A deck that cannot simulate: it instantiates a subcircuit that no file defines
xmissing a 0 no_such_cell
ra a 0 1k
.control
op
let v = v(a)
echo "value_v = $&v"
.endc
.end
