"""Hearef, a trimmed 1.235 V bandgap reference on SKY130."""
