bash -eo pipefail -c 'make check-guard'
