from model.loop import Controls, Loop, Readout
from model.plant import Plant, PlantError, provisional_plant

__all__ = ["Controls", "Loop", "Plant", "PlantError", "Readout", "provisional_plant"]
