"""(V, T) sweeps of a driver-plus-wire path: the path (path), the sweep and direct runs (run), the
interpolant over (V, T) (model), the temperature-inversion crossover (crossover), plots (plots).
docs/sweep.md."""
