# Test page

Text with no results block.
