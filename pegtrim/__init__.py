"""Pegtrim design scripts and waveform measurements."""
