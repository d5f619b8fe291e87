cd root && python3 benches/divider_post.py
