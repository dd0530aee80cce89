* control
