"""Ansa's real-number model, its characterisation and its command benches."""
