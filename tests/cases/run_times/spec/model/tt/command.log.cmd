cd root && python3 benches/corner_run.py model
