# Bench measurements
