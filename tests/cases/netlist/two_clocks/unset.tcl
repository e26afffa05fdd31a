# Two-clock case that sets no list

set crossings {}
