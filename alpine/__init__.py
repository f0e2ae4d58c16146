"""Sizing, layout and sign-off of the probe-array charge amplifier on SKY130."""
