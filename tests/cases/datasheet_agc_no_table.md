AGC settling of the model

no table yet
