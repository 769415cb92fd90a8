"""clamod loop benches, measurements and logic mirrors."""
