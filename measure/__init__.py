"""Sampled-output measurements of the whisper-tap channel benches."""
