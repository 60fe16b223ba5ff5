from .wave import WaveError, read_wave
