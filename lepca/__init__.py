"""LEPCA column charge amplifier: bench timing, measurements and model."""
