error "deliberate failure of a cell script"
