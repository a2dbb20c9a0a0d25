"""Layout primitives on the SKY130 1.8 V devices, and the integrator built from them."""
