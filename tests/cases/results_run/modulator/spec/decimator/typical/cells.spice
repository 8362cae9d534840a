* The cells of bench decimator
