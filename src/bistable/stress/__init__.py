"""Layout-dependent stress: sa and sb of every device."""
