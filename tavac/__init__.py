"""TAVAC: measurements of the whole-circuit benches and the behavioural model."""
