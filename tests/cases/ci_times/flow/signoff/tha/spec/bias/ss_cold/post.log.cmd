bash -e -o pipefail -c 'python3 benches/bias_post.py --ibias 20e-6'
