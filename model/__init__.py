"""spillway-guard threshold, sense and yield model"""
