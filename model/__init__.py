"""Python model of ratnotch, built from block decks at one corner."""
