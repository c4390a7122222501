class CharacterisationError(Exception):
    pass
