"""The checking stage: a written Liberty played back against a reference that did not write it
(`direct/`, decks written apart from the characteriser), and `lowvolt validate` on top of it."""
