class CharacteriseError(Exception):
    """A characterisation that cannot go on, naming the cell, corner and step."""

    def __init__(self, message, cell=None, corner=None, step=None):
        self.message = message
        self.cell = cell
        self.corner = corner
        self.step = step
        where = ", ".join("%s %s" % (word, value) for word, value in
                          (("cell", cell), ("corner", corner), ("step", step)) if value)
        super().__init__("%s: %s" % (where, message) if where else message)

    def at(self, cell=None, corner=None, step=None):
        """The same error with the missing parts of its place filled in."""
        return CharacteriseError(self.message, self.cell or cell, self.corner or corner, self.step or step)
