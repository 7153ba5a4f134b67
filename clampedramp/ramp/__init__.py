"""The delay-compensated PWM ramp: its schematic writer, the measurements and tables of its benches,
the analyses, the sizing study and the cost, reference and projection tools. The primitives, the
technology module and the checks stay in the package above."""
