"""HANOC capacitance-to-digital converter: tester procedure and bench measurements."""
