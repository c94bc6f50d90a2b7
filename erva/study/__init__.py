"""Design studies whose runs and plots go into doc/study."""
