"""elvquad benches, measurements and model support."""
