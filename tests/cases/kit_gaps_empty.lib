/* Garbled Liberty for kit-gaps tests: comments only */
// nothing else
