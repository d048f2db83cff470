bash -eo pipefail -c 'make layout'
