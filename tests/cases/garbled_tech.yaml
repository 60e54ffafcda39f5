name: garbled
layers:
  nwell: {drawing: [64, 20]
rules: [diff_width: 150
