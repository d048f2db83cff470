bash -e -o pipefail -c 'python3 benches/sampler_post.py --fin 96.875e6 --gate'
