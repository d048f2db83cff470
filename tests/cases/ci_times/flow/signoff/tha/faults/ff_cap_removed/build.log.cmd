bash -eo pipefail -c 'make netlist layout'
